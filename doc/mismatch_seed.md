# One seed, one die

The stability bench compares a typical enrollment with a field read at another corner, and it is only meaningful if the same seed draws the same mismatch at both. The kit's _mm sections all evaluate the same mismatch cards in the same order, so they should. This is the record that they do.

The run was benches/stability.py outside signoff, on the schematic of pt_core, pt_decoder and pt_bias, with seed 3. The enrollment header loaded the kit's tt_mm section at 27 C and 1.8 V, and the field header the ss_mm section at -40 C and 1.62 V. Each pass printed the threshold difference (delvto of the N device less that of the P device) of three cells after its operating point.

| Cell (row, column) | dVT at tt_mm | dVT at ss_mm |
|---|---|---|
| 0, 0 | -254.736 mV | -254.736 mV |
| 5, 9 | 112.3013 mV | 112.3013 mV |
| 15, 15 | -38.4350 mV | -38.4350 mV |

The same pass found 0 flips among 127 enrolled bits. An earlier check with four lone nfet_01v8 devices and seed 12345 gave the same pairwise differences at tt_mm and ss_mm to within 0.02 mV of the reported vth, the rest being the corners' different bias points.

Every stability run repeats the check. It prints seed_dvt_drift_mv, the largest change of the three cells' dVT, and stops with an error if it exceeds 0.01 mV.
