# OTA common-mode node brought out in two halves

The OTA's switched-capacitor common-mode feedback joins its sense capacitors and the gates of its sink devices in one node. The cell brings that node out as two ports, cms (the sense capacitors) and cmg (the sink gates), which both integrators tie together.

The loops bench breaks the common-mode loop between the two ports to measure its return ratio, with a replica of the sink gates loading cms. Because capacitors alone hold cms, the bench first finds by a DC sweep the sink gate voltage at which the output common mode equals vcm, and holds cmg there for the AC runs. Holding it at a voltage taken from a transient instead puts the outputs at a rail, since a millivolt error at cmg moves the output common mode by about a volt.

The bench joins the two halves at DC through a 1e12 H inductor, which is open at every frequency of the AC runs, so that cms sits at the sink gate voltage. A 1e12 Ohm resistor left cms to leakage and cost the operating point at slow_cold (doc/notes/loops-operating-point.md).
