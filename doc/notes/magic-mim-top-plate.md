# MIM top plate strapped on TopMetal2

A first MIM unit took its top plate out on a TopMetal1 strap from the cap contact to a TopVia1 beside the unit. Magic's full DRC deck flagged the strap where it crosses the 0.2 um rim between the cap contact and the MIM edge as "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)". The deck finds related TopMetal1 by growing the cap contact into touching TopMetal1, and on this kit that growth does not reach the strap, so any TopMetal1 within 0.6 um of a MIM other than the contact's own counts as unrelated. The kit's own cap_cmim generator draws no strap at all, which is why it passes.

The top plate now goes up through a 2 um TopVia2 onto TopMetal2, across to a TopMetal1 island 1.6 um clear of the MIM, and down through TopVia1 to a Metal5 island. Extraction gives the same top plate net as the strap did, and the unit, the OTA and the array are DRC clean with it. A strap on TopMetal1 also needed its lower edge flush with the cap contact, since a 0.11 um notch there failed the 1.64 um TopMetal1 spacing.
