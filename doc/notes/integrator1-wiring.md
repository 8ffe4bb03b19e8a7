# Wiring of the drawn first integrator

## What failed

The first bench run on the extraction of the drawn integrator 1 (`signoff sim signoff/mimcapdelta.toml settling --corner tt`, with integrator 1 and OTA 1 given their layout key) read a settling time of 0.886 us at tt against the row's 0.8 us. The same bench had read 0.508 us on the schematic in the sign-off run of d66d855.

The extraction (Magic, capacitance only) put 583 fF of wiring on each virtual ground, against the 10 fF that the schematic estimated, and as much on each output:

| net pair | extracted | what it is |
|---|---|---|
| vgp to vgn | 251 fF | adjacent m4 tracks in the four channels of the capacitor array |
| vgp to tn | 199 fF | the same, the other side's sampling top plate |
| vgn to b0p | 160 fF | the same, the other side's sampling bottom plate |
| y1p to y1n | 244 fF | the same |
| y1p to b1n | 160 fF | the same |

Every channel of the array carried one m4 track per net at the 0.5 um minimum pitch, in the order vss tp tn vgp vgn b0p b1p b0n b1n y1p y1n, over the whole 190 um width of the array. Magic's sidewall term for Metal4 at 0.24 um spacing is about 0.2 fF per um, so each pair of neighbours took about 40 fF in each of the four channels. A coupling between the two sides counts twice in the differential loop, so the feedback factor of OTA 1 in p2 fell to 0.62 at tt (the beta bench below), and the output load grew by about the same.

## Fix

The wiring was redrawn, without changing a device:

1. Array channels: the nets of the p side mirror those of the n side about a vss track in the middle, with vss tracks at both edges, so that no track runs beside a track of the other side: `vss vgp tp b0p b1p y1p vss y1n b1n b0n tn vgn vss`. Only the two inner channels, beside the rows that hold the sampling capacitor, carry its nets; the outer ones carry `vss vgp y1p vss y1n vgn vss`. The pitch went from 0.5 um to 1.0 um, then to 1.5 um.
2. Switch cell: each net of the signal path has an empty track slot on either side and the clocks run apart from it, and every track ends at its last riser instead of crossing the whole cell. The OTA cell's tracks end the same way.
3. Top cell: the m3 column of each net is placed in a chosen order, again with an empty slot on either side of each signal net, instead of in alphabetical order, which had put vgn beside vgp and vinn beside vgp.

The array grew from 0.0280 mm2 to 0.0352 mm2 and the top cell from 0.0483 mm2 to 0.0599 mm2.

| layout | wiring on vgp | beta tt, slow_cold, slow_hot, fast_hot | settling tt, slow_cold (old bias) | settling slow_cold (bias x 1.25) |
|---|---|---|---|---|
| first drawing | 583 fF | 0.623, 0.639, 0.638, 0.605 | 0.886 us, not run | 0.861 us |
| pitch 1.0 um | 292 fF | not run | 0.638 us, 0.842 us | not run |
| pitch 1.5 um (kept) | 257 fF | 0.762, 0.770, 0.769, 0.753 | not run, 0.829 us | 0.711 us |

Every figure in the table is from `signoff sim` on the extraction of integrator 1 and OTA 1 with the other blocks from their schematics, one run each. The first-drawing rows of the last two columns were run from a copy of the project with the first drawing's layout scripts. Of the 257 fF now on vgp, 52 fF lie across the integrating capacitor itself (to y1p), about 100 fF go to vss (the shield tracks and the substrate) and 35 fF to vgn.

## Bias

The redrawn wiring still left slow_cold at 0.829 us. The reference diode of the bias cell (MD0) went from 1 um to 0.8 um wide, so every mirror of the 0.5 uA input carries 1.25 times as much: OTA 1 runs at a 5 uA tail and 5 uA sources. That brought slow_cold to 0.711 us. The cost is about 3 uW of the power budget; the power row is judged by the sign-off run.

## The feedback-factor row

The configuration signoff/integrator1.toml holds one row on the drawn block alone. Its bench (benches/integrator1_beta.sp) holds the extracted integrator in p2 with OTA 1 unbiased, drives both outputs and reads the share that reaches the virtual grounds at 10 kHz. Between the two layouts above, the settling time at slow_cold moved by about 1.15 us per unit of the feedback factor, so the row's 0.8 us is reached near a feedback factor of 0.69 (a straight line through the two points), and the row asks for 0.7 at every corner. The first drawing misses it at every corner.

## The benches that build the p2 network from parts

The loops, noise and model benches break OTA 1's loop ahead of its input chopper, which the extracted integrator cannot do, so they keep their network of capacitors and switches and simulate the extracted OTA cell in it. `make layout-views` runs scripts/network_wires.py, which writes build/layout/integrator1_wires.inc: every capacitor of the integrator's extraction less the OTA cell's own, with each net named as those benches name it. It replaces their estimated wire loads. With it the loops bench read a feedback factor of 0.789 and a phase margin of 98.4 deg at tt, with OTA 1 biased.

## Integrator 2

Integrator 2 is not drawn. Its schematic estimated 10 fF on each virtual ground and 20 fF on each output, which the extraction of integrator 1 shows to be far too low for any array. Its estimates are now 40 fF on the virtual grounds and outputs and 20 fF on the sampling plates, scaled from integrator 1 by the length of its tracks and the number of its channels. That is an estimate, not an extraction.

## Open

- The two sides are still not wired alike outside the array: vgn to y1p is 23 fF and vgp to y1n 7 fF, tn to vgp 12 fF and tp to vgn 3 fF. They come from the switch cell and the top cell, and were not chased further.
- The area is twice the plan's 0.03 mm2; the stretch row `area` of signoff/integrator1.toml prints it.
