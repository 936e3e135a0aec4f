* a1_res: one resistor unit of A1's input and feedback network, res_high_po w 1.41 um, ~12.5 kohm.
* R = 345.8/(w + 0.156) + 325 (l + 0.247)/w = 221 + 230.5 (l + 0.247) -> l 53.0 um for 12.5 k.
* R_IN = 2 units in series (25 k), R_FB = 8 units in series (100 k) per side; every unit its own instance
* (matched units, laid out interdigitated in common centroid with dummies).
.subckt a1_res R0 R1 B
XR R0 R1 B sky130_fd_pr__res_high_po w=1.41 l=53
.ends a1_res
