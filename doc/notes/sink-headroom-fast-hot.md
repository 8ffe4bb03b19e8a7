# OTA sink headroom at fast_hot

## Failure

OTA 1's current sinks (M9 and M10 of the OTA cell) ran at a VDS of 121 mV at fast_hot, below the 173 mV that the model gives as their saturation voltage there. Their output conductance rose to 5.7 uS against 1.0 uS at tt, and OTA 1's gain with its p2 load fell to 206, against 769 at tt (model bench).

## Cause

The sink's drain sits at vbnc less the gate-source voltage of the sink cascode (M7 and M8). The bias cell makes vbnc from two diodes stacked on 0.156 uA, MN5 above MN8, and the gate-source voltage of MN5 comes within 10 mV of that of the cascode at every corner, so the sinks get about the gate-source voltage of MN8 as their VDS. MN8 was 2 um wide and 1 um long and ran deep in weak inversion. With the fast process at 70 C it sat at 0.128 V, not the 0.2 V its comment gave, while at slow_cold it sat at 0.269 V.

## Fix

MN8 is now 1.5 um wide and 10 um long. The smaller W/L raises its gate-source voltage, and the long channel narrows its spread over the corners. At the same W/L with a 2 um channel, the diode gave 0.21 V at fast_hot but 0.36 V at slow_cold, which would have taken more of the output swing there. Nothing else in the bias cell changed. The sink replicas sit under their own cascodes on vbnc (MK1 and MK2), so they follow the new voltage by themselves, and the common-mode gate offset that the loops bench finds for OTA 1 at fast_hot fell from -4.9 mV to -1.1 mV.

## Operating points

The operating points below were read from the loops bench's deck (OTA 1 and OTA 2 extracted, the common-mode gates held where the output common modes sit at vcm) with an `op` after its common-mode search, at each corner's supply. VDSAT is the saturation voltage that the model reports for the sink.

| corner | MN8 before (V) | MN8 after (V) | OTA 1 sink VDS before (V) | OTA 1 sink VDS after (V) | OTA 1 sink VDSAT (V) | OTA 2 sink VDS before (V) | OTA 2 sink VDS after (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.204 | 0.261 | 0.198 | 0.253 | 0.145 | 0.236 | 0.290 |
| slow_cold | 0.269 | 0.304 | 0.276 | 0.309 | 0.122 | 0.303 | 0.335 |
| slow_hot | 0.208 | 0.264 | 0.217 | 0.271 | 0.157 | 0.258 | 0.311 |
| fast_hot | 0.128 | 0.211 | 0.121 | 0.201 | 0.169 | 0.163 | 0.243 |

The deck's own `.param vdd=1.2` is a default: signoff writes the corner's parameters again after the deck in the run folder's run.sp, and the later definition wins, so every corner runs at its own supply (dout reaches 1.08 V at slow_cold in the dc bench's run). The bias voltages move by less than 1 mV between 1.2 V and a corner's supply, because the bias cell runs from the fixed 500 nA of the pin.

## Results

Every figure comes from the schematic with integrator 1 and OTA 1 extracted, each bench run alone at one corner with `signoff sim`. The figures before the change are those of the datasheet.

| figure | corner | before | after |
|---|---|---|---|
| gain1 (model bench) | tt, slow_cold, slow_hot, fast_hot | 769, 1012, 654, 206 | 772, 1006, 654, 607 |
| swing1 (model bench), V | tt, slow_cold, slow_hot, fast_hot | 0.607, 0.457, 0.461, 0.708 | 0.548, 0.420, 0.408, 0.666 |
| swing2 (model bench), V | tt, slow_cold, slow_hot, fast_hot | 0.526, 0.386, 0.288, 0.627 | 0.510, 0.377, 0.293, 0.626 |
| ota1_pm_deg | tt, slow_cold, slow_hot, fast_hot | 98.17, 104.58, 106.56, 93.47 | 98.17, 104.58, 106.55, 93.22 |
| ota1_cm_pm_deg | tt, slow_cold, slow_hot, fast_hot | 95.86, 104.63, 100.05, 93.80 | 95.91, 104.69, 100.11, 93.35 |
| ota2_pm_deg | tt, slow_cold, slow_hot, fast_hot | 90.51, 104.15, 95.37, 88.40 | 90.51, 104.15, 95.37, 88.40 |
| ota2_cm_pm_deg | tt, slow_cold, slow_hot, fast_hot | 90.52, 96.40, 92.58, 89.61 | 90.54, 96.43, 92.60, 89.55 |
| settling, us | tt, slow_cold, slow_hot, fast_hot | 0.529, 0.715, 0.679, 0.538 | 0.529, 0.715, 0.679, 0.546 |
| startup, us | tt, slow_cold, slow_hot, fast_hot | 0, 2.17, 1.75, 0 | 0, 2.21, 1.84, 0 |
| noise, uVrms | fast_hot | 16.60 | 16.68 |
| sndr (model), dB | tt, slow_cold, slow_hot, fast_hot | 80.58, 80.50, 80.30, 80.14 | 80.60, 80.67, 80.36, 80.32 |

OTA 1's gain at fast_hot stays below that of tt with the sinks saturated, because other devices load the output there too. A trial with MN8 at 1 um by 10 um gave the sinks 0.227 V at fast_hot but raised the gain to only 635, and took swing1 at slow_cold down to 0.396 V. The higher sink voltage costs 8% to 12% of swing1 at tt and the slow corners and 6% at fast_hot, because the lower end of each output now sits higher. The lowest swing1 after the change, 0.408 V at slow_hot, still lies 24% above the largest y1 of the model's -6 dBFS records (0.329 V), and swing2 moves by 3% at most.
