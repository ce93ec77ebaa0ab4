# vco: sg13_lv varactor could not reach the top of the control window

An sg13_lv_nmos (rfmode=1) inversion-mode varactor, gate to the tank and
source and drain on vctrl, changes its capacitance where the gate sits about
0.5 V above vctrl. Across 0.3 V to 0.9 V that asks for gate biases from 0.8 V
to 1.4 V. With 0.3 V of tank swing on the gate, no bias above about 1.0 V keeps
the gate within 1.32 V of the substrate, so the device covered vctrl only up
to about 0.5 V (AC C-V sweep at 12.8 GHz, typical corner).

The varactor is an sg13_hv_nmos (rfmode=1, l = 0.45 um) wired the same way,
with gate biases of 1.05 V, 1.42 V and 1.75 V from an rppd ladder on vcc. Its
capacitance ratio is about 2.3 against 2.8 for the sg13_lv device. The
sg13_hv_svaricap was not considered because its model stops a transient above
50 C.
