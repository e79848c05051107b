# Kit against ngspice: supply and temperature scaling

Made by `alvos compare -lib ihp-sg13g2 -cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -temp {-40 27 125} -report reports/compare-session.md`, whose ten inversion decks ran at 2026-12-23 21:20 UTC (1463 CPU seconds of the whole command, 308 s wall on 8 workers) and which wrote this file from their cache, on the records of `alvos sweep -cells {the same six} -corners shipped -temp {-40 27 125} -jobs 6` (2026-12-23 20:09 to 21:09 UTC, 242 decks, none failed, from an empty cache). Cells: sg13g2_nand2_2, sg13g2_nor3_1, sg13g2_a21oi_1, sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_buf_8. Each figure is taken at the kit's middle index values of its arc (the fourth of seven of index_1 and index_2 in the typical corner's file, the same at every corner). The kit's value is a lookup in its group without `when`; ngspice's is the greatest over the arc's side states in this project's records under build/sweep, as write-lib's default table holds it. A quotient is positive when the delay grows as the supply drops.

## 1. Findings

An arc and edge is named where the kit's two-supply quotient and ngspice's differ in sign, or in size by more than 25% of ngspice's (the kit-median bar of the specification), worst first.

1. sg13g2_nor3_1 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3073 ps/mV, ngspice +0.2300 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-23 21:29 UTC).
2. sg13g2_a21oi_1 B1->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3027 ps/mV, ngspice +0.2266 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-23 21:29 UTC).
3. sg13g2_nor3_1 B->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3053 ps/mV, ngspice +0.2289 ps/mV; the kit's is 33% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-23 21:29 UTC).
4. sg13g2_nor3_1 C->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3018 ps/mV, ngspice +0.2271 ps/mV; the kit's is 33% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-23 21:29 UTC).

## 2. Supply scaling

The table gives each arc's two-supply quotient at each shipped process and temperature with two supplies.

| cell | arc | edge | supplies | kit_ps/mV | ngspice_ps/mV | kit/ngspice | finding |
|---|---|---|---|---:|---:|---:|---:|
| sg13g2_nand2_2 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2065 | +0.1724 | 1.198 | - |
| sg13g2_nand2_2 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2689 | +0.2206 | 1.219 | - |
| sg13g2_nand2_2 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.2072 | +0.1721 | 1.204 | - |
| sg13g2_nand2_2 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2865 | +0.2533 | 1.131 | - |
| sg13g2_nor3_1 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.4203 | +0.4096 | 1.026 | - |
| sg13g2_nor3_1 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2109 | +0.1793 | 1.176 | - |
| sg13g2_nor3_1 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.3999 | +0.3815 | 1.048 | - |
| sg13g2_nor3_1 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2100 | +0.1795 | 1.17 | - |
| sg13g2_nor3_1 | C->Y | rise | fast -40 C, 1.32-1.65 V | +0.3689 | +0.3454 | 1.068 | - |
| sg13g2_nor3_1 | C->Y | fall | fast -40 C, 1.32-1.65 V | +0.2083 | +0.1792 | 1.162 | - |
| sg13g2_a21oi_1 | A1->Y | rise | fast -40 C, 1.32-1.65 V | +0.3103 | +0.2819 | 1.101 | - |
| sg13g2_a21oi_1 | A1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2731 | +0.2269 | 1.203 | - |
| sg13g2_a21oi_1 | A2->Y | rise | fast -40 C, 1.32-1.65 V | +0.3138 | +0.2861 | 1.097 | - |
| sg13g2_a21oi_1 | A2->Y | fall | fast -40 C, 1.32-1.65 V | +0.2903 | +0.2605 | 1.115 | - |
| sg13g2_a21oi_1 | B1->Y | rise | fast -40 C, 1.32-1.65 V | +0.2832 | +0.2448 | 1.157 | - |
| sg13g2_a21oi_1 | B1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2109 | +0.1753 | 1.203 | - |
| sg13g2_xnor2_1 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.3130 | +0.2848 | 1.099 | - |
| sg13g2_xnor2_1 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2938 | +0.2627 | 1.118 | - |
| sg13g2_xnor2_1 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.2886 | +0.2502 | 1.153 | - |
| sg13g2_xnor2_1 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2897 | +0.2593 | 1.117 | - |
| sg13g2_mux2_1 | A0->X | rise | fast -40 C, 1.32-1.65 V | +0.2078 | +0.2159 | 0.962 | - |
| sg13g2_mux2_1 | A0->X | fall | fast -40 C, 1.32-1.65 V | +0.1959 | +0.1919 | 1.021 | - |
| sg13g2_mux2_1 | A1->X | rise | fast -40 C, 1.32-1.65 V | +0.2093 | +0.2158 | 0.97 | - |
| sg13g2_mux2_1 | A1->X | fall | fast -40 C, 1.32-1.65 V | +0.1964 | +0.1919 | 1.024 | - |
| sg13g2_mux2_1 | S->X | rise | fast -40 C, 1.32-1.65 V | +0.2216 | +0.2144 | 1.034 | - |
| sg13g2_mux2_1 | S->X | fall | fast -40 C, 1.32-1.65 V | +0.2022 | +0.2336 | 0.866 | - |
| sg13g2_buf_8 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2076 | +0.1978 | 1.049 | - |
| sg13g2_buf_8 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1885 | +0.1689 | 1.116 | - |
| sg13g2_nand2_2 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.4757 | +0.4191 | 1.135 | - |
| sg13g2_nand2_2 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.7453 | +0.7056 | 1.056 | - |
| sg13g2_nand2_2 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.4810 | +0.4249 | 1.132 | - |
| sg13g2_nand2_2 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.7927 | +0.7462 | 1.062 | - |
| sg13g2_nor3_1 | A->Y | rise | slow 125 C, 1.08-1.35 V | +1.4031 | +1.4014 | 1.001 | - |
| sg13g2_nor3_1 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4523 | +0.3776 | 1.198 | - |
| sg13g2_nor3_1 | B->Y | rise | slow 125 C, 1.08-1.35 V | +1.3566 | +1.3509 | 1.004 | - |
| sg13g2_nor3_1 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.4487 | +0.3717 | 1.207 | - |
| sg13g2_nor3_1 | C->Y | rise | slow 125 C, 1.08-1.35 V | +1.2868 | +1.2777 | 1.007 | - |
| sg13g2_nor3_1 | C->Y | fall | slow 125 C, 1.08-1.35 V | +0.4435 | +0.3639 | 1.219 | - |
| sg13g2_a21oi_1 | A1->Y | rise | slow 125 C, 1.08-1.35 V | +0.9299 | +0.9142 | 1.017 | - |
| sg13g2_a21oi_1 | A1->Y | fall | slow 125 C, 1.08-1.35 V | +0.7478 | +0.7199 | 1.039 | - |
| sg13g2_a21oi_1 | A2->Y | rise | slow 125 C, 1.08-1.35 V | +0.9442 | +0.9308 | 1.014 | - |
| sg13g2_a21oi_1 | A2->Y | fall | slow 125 C, 1.08-1.35 V | +0.7930 | +0.7624 | 1.04 | - |
| sg13g2_a21oi_1 | B1->Y | rise | slow 125 C, 1.08-1.35 V | +0.8721 | +0.8611 | 1.013 | - |
| sg13g2_a21oi_1 | B1->Y | fall | slow 125 C, 1.08-1.35 V | +0.4483 | +0.3715 | 1.207 | - |
| sg13g2_xnor2_1 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.9416 | +0.9292 | 1.013 | - |
| sg13g2_xnor2_1 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.8041 | +0.8507 | 0.945 | - |
| sg13g2_xnor2_1 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.8801 | +0.8704 | 1.011 | - |
| sg13g2_xnor2_1 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.7908 | +0.8485 | 0.932 | - |
| sg13g2_mux2_1 | A0->X | rise | slow 125 C, 1.08-1.35 V | +0.6562 | +0.6243 | 1.051 | - |
| sg13g2_mux2_1 | A0->X | fall | slow 125 C, 1.08-1.35 V | +0.6354 | +0.6002 | 1.059 | - |
| sg13g2_mux2_1 | A1->X | rise | slow 125 C, 1.08-1.35 V | +0.6607 | +0.6238 | 1.059 | - |
| sg13g2_mux2_1 | A1->X | fall | slow 125 C, 1.08-1.35 V | +0.6360 | +0.6002 | 1.06 | - |
| sg13g2_mux2_1 | S->X | rise | slow 125 C, 1.08-1.35 V | +0.6826 | +0.7146 | 0.955 | - |
| sg13g2_mux2_1 | S->X | fall | slow 125 C, 1.08-1.35 V | +0.6640 | +0.7242 | 0.917 | - |
| sg13g2_buf_8 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6183 | +0.5687 | 1.087 | - |
| sg13g2_buf_8 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5711 | +0.5117 | 1.116 | - |
| sg13g2_nand2_2 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.3025 | +0.2443 | 1.238 | - |
| sg13g2_nand2_2 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.4334 | +0.3736 | 1.16 | - |
| sg13g2_nand2_2 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.3049 | +0.2469 | 1.235 | - |
| sg13g2_nand2_2 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.4624 | +0.4081 | 1.133 | - |
| sg13g2_nor3_1 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.7686 | +0.7670 | 1.002 | - |
| sg13g2_nor3_1 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3073 | +0.2300 | 1.336 | the kit's is 34% larger |
| sg13g2_nor3_1 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.7338 | +0.7271 | 1.009 | - |
| sg13g2_nor3_1 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.3053 | +0.2289 | 1.333 | the kit's is 33% larger |
| sg13g2_nor3_1 | C->Y | rise | typical 25 C, 1.2-1.5 V | +0.6794 | +0.6731 | 1.009 | - |
| sg13g2_nor3_1 | C->Y | fall | typical 25 C, 1.2-1.5 V | +0.3018 | +0.2271 | 1.329 | the kit's is 33% larger |
| sg13g2_a21oi_1 | A1->Y | rise | typical 25 C, 1.2-1.5 V | +0.5252 | +0.5073 | 1.035 | - |
| sg13g2_a21oi_1 | A1->Y | fall | typical 25 C, 1.2-1.5 V | +0.4356 | +0.3821 | 1.14 | - |
| sg13g2_a21oi_1 | A2->Y | rise | typical 25 C, 1.2-1.5 V | +0.5331 | +0.5164 | 1.032 | - |
| sg13g2_a21oi_1 | A2->Y | fall | typical 25 C, 1.2-1.5 V | +0.4639 | +0.4175 | 1.111 | - |
| sg13g2_a21oi_1 | B1->Y | rise | typical 25 C, 1.2-1.5 V | +0.4824 | +0.4620 | 1.044 | - |
| sg13g2_a21oi_1 | B1->Y | fall | typical 25 C, 1.2-1.5 V | +0.3027 | +0.2266 | 1.335 | the kit's is 34% larger |
| sg13g2_xnor2_1 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.5319 | +0.5146 | 1.034 | - |
| sg13g2_xnor2_1 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.4704 | +0.4505 | 1.044 | - |
| sg13g2_xnor2_1 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.4877 | +0.4683 | 1.041 | - |
| sg13g2_xnor2_1 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.4626 | +0.4237 | 1.092 | - |
| sg13g2_mux2_1 | A0->X | rise | typical 25 C, 1.2-1.5 V | +0.3875 | +0.3713 | 1.044 | - |
| sg13g2_mux2_1 | A0->X | fall | typical 25 C, 1.2-1.5 V | +0.3531 | +0.3433 | 1.028 | - |
| sg13g2_mux2_1 | A1->X | rise | typical 25 C, 1.2-1.5 V | +0.3792 | +0.3711 | 1.022 | - |
| sg13g2_mux2_1 | A1->X | fall | typical 25 C, 1.2-1.5 V | +0.3535 | +0.3433 | 1.03 | - |
| sg13g2_mux2_1 | S->X | rise | typical 25 C, 1.2-1.5 V | +0.3239 | +0.3955 | 0.819 | - |
| sg13g2_mux2_1 | S->X | fall | typical 25 C, 1.2-1.5 V | +0.3733 | +0.4096 | 0.911 | - |
| sg13g2_buf_8 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3654 | +0.3403 | 1.074 | - |
| sg13g2_buf_8 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3236 | +0.2973 | 1.088 | - |

## 3. Corner ratios

The table gives each shipped corner's delay over its delay at typ_1p20V_25C.

| cell | arc | edge | corner | kit | ngspice | kit/ngspice |
|---|---|---|---|---:|---:|---:|
| sg13g2_nand2_2 | A->Y | rise | fast_1p32V_m40C | 0.7417 | 0.7621 | -2.69% |
| sg13g2_nand2_2 | A->Y | rise | fast_1p65V_m40C | 0.5553 | 0.5909 | -6.02% |
| sg13g2_nand2_2 | A->Y | rise | slow_1p08V_125C | 1.3442 | 1.3428 | +0.10% |
| sg13g2_nand2_2 | A->Y | rise | slow_1p35V_125C | 0.9929 | 1.0021 | -0.93% |
| sg13g2_nand2_2 | A->Y | rise | typ_1p50V_25C | 0.7518 | 0.7793 | -3.53% |
| sg13g2_nand2_2 | A->Y | fall | fast_1p32V_m40C | 0.7661 | 0.7662 | -0.00% |
| sg13g2_nand2_2 | A->Y | fall | fast_1p65V_m40C | 0.5763 | 0.5924 | -2.72% |
| sg13g2_nand2_2 | A->Y | fall | slow_1p08V_125C | 1.4279 | 1.4602 | -2.21% |
| sg13g2_nand2_2 | A->Y | fall | slow_1p35V_125C | 0.9974 | 1.0055 | -0.81% |
| sg13g2_nand2_2 | A->Y | fall | typ_1p50V_25C | 0.7219 | 0.7325 | -1.45% |
| sg13g2_nand2_2 | B->Y | rise | fast_1p32V_m40C | 0.7421 | 0.7617 | -2.58% |
| sg13g2_nand2_2 | B->Y | rise | fast_1p65V_m40C | 0.5574 | 0.5927 | -5.95% |
| sg13g2_nand2_2 | B->Y | rise | slow_1p08V_125C | 1.3445 | 1.3445 | +0.00% |
| sg13g2_nand2_2 | B->Y | rise | slow_1p35V_125C | 0.9938 | 1.0030 | -0.92% |
| sg13g2_nand2_2 | B->Y | rise | typ_1p50V_25C | 0.7530 | 0.7796 | -3.41% |
| sg13g2_nand2_2 | B->Y | fall | fast_1p32V_m40C | 0.7385 | 0.7424 | -0.53% |
| sg13g2_nand2_2 | B->Y | fall | fast_1p65V_m40C | 0.5288 | 0.5408 | -2.22% |
| sg13g2_nand2_2 | B->Y | fall | slow_1p08V_125C | 1.4688 | 1.4866 | -1.20% |
| sg13g2_nand2_2 | B->Y | fall | slow_1p35V_125C | 0.9941 | 1.0007 | -0.65% |
| sg13g2_nand2_2 | B->Y | fall | typ_1p50V_25C | 0.6923 | 0.7047 | -1.75% |
| sg13g2_nor3_1 | A->Y | rise | fast_1p32V_m40C | 0.6531 | 0.6464 | +1.04% |
| sg13g2_nor3_1 | A->Y | rise | fast_1p65V_m40C | 0.4632 | 0.4597 | +0.75% |
| sg13g2_nor3_1 | A->Y | rise | slow_1p08V_125C | 1.5204 | 1.5267 | -0.42% |
| sg13g2_nor3_1 | A->Y | rise | slow_1p35V_125C | 1.0016 | 1.0042 | -0.26% |
| sg13g2_nor3_1 | A->Y | rise | typ_1p50V_25C | 0.6843 | 0.6823 | +0.29% |
| sg13g2_nor3_1 | A->Y | fall | fast_1p32V_m40C | 0.7681 | 0.7973 | -3.66% |
| sg13g2_nor3_1 | A->Y | fall | fast_1p65V_m40C | 0.5649 | 0.6042 | -6.49% |
| sg13g2_nor3_1 | A->Y | fall | slow_1p08V_125C | 1.3639 | 1.3535 | +0.77% |
| sg13g2_nor3_1 | A->Y | fall | slow_1p35V_125C | 1.0074 | 1.0206 | -1.30% |
| sg13g2_nor3_1 | A->Y | fall | typ_1p50V_25C | 0.7308 | 0.7747 | -5.67% |
| sg13g2_nor3_1 | B->Y | rise | fast_1p32V_m40C | 0.6701 | 0.6605 | +1.45% |
| sg13g2_nor3_1 | B->Y | rise | fast_1p65V_m40C | 0.4925 | 0.4874 | +1.04% |
| sg13g2_nor3_1 | B->Y | rise | slow_1p08V_125C | 1.4982 | 1.5103 | -0.80% |
| sg13g2_nor3_1 | B->Y | rise | slow_1p35V_125C | 1.0053 | 1.0087 | -0.34% |
| sg13g2_nor3_1 | B->Y | rise | typ_1p50V_25C | 0.7037 | 0.7001 | +0.52% |
| sg13g2_nor3_1 | B->Y | fall | fast_1p32V_m40C | 0.7679 | 0.7968 | -3.63% |
| sg13g2_nor3_1 | B->Y | fall | fast_1p65V_m40C | 0.5637 | 0.6014 | -6.26% |
| sg13g2_nor3_1 | B->Y | fall | slow_1p08V_125C | 1.3622 | 1.3499 | +0.92% |
| sg13g2_nor3_1 | B->Y | fall | slow_1p35V_125C | 1.0054 | 1.0186 | -1.30% |
| sg13g2_nor3_1 | B->Y | fall | typ_1p50V_25C | 0.7303 | 0.7733 | -5.57% |
| sg13g2_nor3_1 | C->Y | rise | fast_1p32V_m40C | 0.6877 | 0.6730 | +2.20% |
| sg13g2_nor3_1 | C->Y | rise | fast_1p65V_m40C | 0.5240 | 0.5135 | +2.04% |
| sg13g2_nor3_1 | C->Y | rise | slow_1p08V_125C | 1.4781 | 1.4972 | -1.28% |
| sg13g2_nor3_1 | C->Y | rise | slow_1p35V_125C | 1.0106 | 1.0147 | -0.40% |
| sg13g2_nor3_1 | C->Y | rise | typ_1p50V_25C | 0.7258 | 0.7176 | +1.14% |
| sg13g2_nor3_1 | C->Y | fall | fast_1p32V_m40C | 0.7673 | 0.7965 | -3.67% |
| sg13g2_nor3_1 | C->Y | fall | fast_1p65V_m40C | 0.5620 | 0.5985 | -6.10% |
| sg13g2_nor3_1 | C->Y | fall | slow_1p08V_125C | 1.3621 | 1.3452 | +1.26% |
| sg13g2_nor3_1 | C->Y | fall | slow_1p35V_125C | 1.0045 | 1.0164 | -1.17% |
| sg13g2_nor3_1 | C->Y | fall | typ_1p50V_25C | 0.7295 | 0.7719 | -5.50% |
| sg13g2_a21oi_1 | A1->Y | rise | fast_1p32V_m40C | 0.6851 | 0.6780 | +1.05% |
| sg13g2_a21oi_1 | A1->Y | rise | fast_1p65V_m40C | 0.4944 | 0.4986 | -0.85% |
| sg13g2_a21oi_1 | A1->Y | rise | slow_1p08V_125C | 1.4653 | 1.4785 | -0.90% |
| sg13g2_a21oi_1 | A1->Y | rise | slow_1p35V_125C | 0.9976 | 1.0025 | -0.49% |
| sg13g2_a21oi_1 | A1->Y | rise | typ_1p50V_25C | 0.7066 | 0.7065 | +0.01% |
| sg13g2_a21oi_1 | A1->Y | fall | fast_1p32V_m40C | 0.7649 | 0.7647 | +0.02% |
| sg13g2_a21oi_1 | A1->Y | fall | fast_1p65V_m40C | 0.5721 | 0.5889 | -2.85% |
| sg13g2_a21oi_1 | A1->Y | fall | slow_1p08V_125C | 1.4303 | 1.4635 | -2.27% |
| sg13g2_a21oi_1 | A1->Y | fall | slow_1p35V_125C | 0.9984 | 1.0070 | -0.86% |
| sg13g2_a21oi_1 | A1->Y | fall | typ_1p50V_25C | 0.7204 | 0.7308 | -1.41% |
| sg13g2_a21oi_1 | A2->Y | rise | fast_1p32V_m40C | 0.6851 | 0.6774 | +1.14% |
| sg13g2_a21oi_1 | A2->Y | rise | fast_1p65V_m40C | 0.4955 | 0.4987 | -0.64% |
| sg13g2_a21oi_1 | A2->Y | rise | slow_1p08V_125C | 1.4643 | 1.4792 | -1.00% |
| sg13g2_a21oi_1 | A2->Y | rise | slow_1p35V_125C | 0.9977 | 1.0035 | -0.58% |
| sg13g2_a21oi_1 | A2->Y | rise | typ_1p50V_25C | 0.7072 | 0.7068 | +0.06% |
| sg13g2_a21oi_1 | A2->Y | fall | fast_1p32V_m40C | 0.7380 | 0.7413 | -0.45% |
| sg13g2_a21oi_1 | A2->Y | fall | fast_1p65V_m40C | 0.5250 | 0.5379 | -2.39% |
| sg13g2_a21oi_1 | A2->Y | fall | slow_1p08V_125C | 1.4715 | 1.4900 | -1.24% |
| sg13g2_a21oi_1 | A2->Y | fall | slow_1p35V_125C | 0.9956 | 1.0028 | -0.72% |
| sg13g2_a21oi_1 | A2->Y | fall | typ_1p50V_25C | 0.6907 | 0.7035 | -1.83% |
| sg13g2_a21oi_1 | B1->Y | rise | fast_1p32V_m40C | 0.7128 | 0.6997 | +1.88% |
| sg13g2_a21oi_1 | B1->Y | rise | fast_1p65V_m40C | 0.5462 | 0.5466 | -0.08% |
| sg13g2_a21oi_1 | B1->Y | rise | slow_1p08V_125C | 1.4261 | 1.4533 | -1.87% |
| sg13g2_a21oi_1 | B1->Y | rise | slow_1p35V_125C | 1.0062 | 1.0128 | -0.65% |
| sg13g2_a21oi_1 | B1->Y | rise | typ_1p50V_25C | 0.7419 | 0.7374 | +0.61% |
| sg13g2_a21oi_1 | B1->Y | fall | fast_1p32V_m40C | 0.7691 | 0.7975 | -3.55% |
| sg13g2_a21oi_1 | B1->Y | fall | fast_1p65V_m40C | 0.5650 | 0.6070 | -6.92% |
| sg13g2_a21oi_1 | B1->Y | fall | slow_1p08V_125C | 1.3637 | 1.3505 | +0.98% |
| sg13g2_a21oi_1 | B1->Y | fall | slow_1p35V_125C | 1.0087 | 1.0201 | -1.12% |
| sg13g2_a21oi_1 | B1->Y | fall | typ_1p50V_25C | 0.7337 | 0.7761 | -5.46% |
| sg13g2_xnor2_1 | A->Y | rise | fast_1p32V_m40C | 0.6850 | 0.6777 | +1.08% |
| sg13g2_xnor2_1 | A->Y | rise | fast_1p65V_m40C | 0.4952 | 0.4996 | -0.87% |
| sg13g2_xnor2_1 | A->Y | rise | slow_1p08V_125C | 1.4660 | 1.4795 | -0.91% |
| sg13g2_xnor2_1 | A->Y | rise | slow_1p35V_125C | 0.9989 | 1.0041 | -0.52% |
| sg13g2_xnor2_1 | A->Y | rise | typ_1p50V_25C | 0.7068 | 0.7074 | -0.08% |
| sg13g2_xnor2_1 | A->Y | fall | fast_1p32V_m40C | 0.7375 | 0.7254 | +1.67% |
| sg13g2_xnor2_1 | A->Y | fall | fast_1p65V_m40C | 0.5246 | 0.5254 | -0.16% |
| sg13g2_xnor2_1 | A->Y | fall | slow_1p08V_125C | 1.4711 | 1.5433 | -4.68% |
| sg13g2_xnor2_1 | A->Y | fall | slow_1p35V_125C | 0.9944 | 1.0136 | -1.89% |
| sg13g2_xnor2_1 | A->Y | fall | typ_1p50V_25C | 0.6902 | 0.6883 | +0.28% |
| sg13g2_xnor2_1 | B->Y | rise | fast_1p32V_m40C | 0.7109 | 0.6984 | +1.78% |
| sg13g2_xnor2_1 | B->Y | rise | fast_1p65V_m40C | 0.5418 | 0.5433 | -0.28% |
| sg13g2_xnor2_1 | B->Y | rise | slow_1p08V_125C | 1.4287 | 1.4545 | -1.77% |
| sg13g2_xnor2_1 | B->Y | rise | slow_1p35V_125C | 1.0068 | 1.0129 | -0.61% |
| sg13g2_xnor2_1 | B->Y | rise | typ_1p50V_25C | 0.7402 | 0.7360 | +0.57% |
| sg13g2_xnor2_1 | B->Y | fall | fast_1p32V_m40C | 0.7365 | 0.7350 | +0.20% |
| sg13g2_xnor2_1 | B->Y | fall | fast_1p65V_m40C | 0.5226 | 0.5313 | -1.63% |
| sg13g2_xnor2_1 | B->Y | fall | slow_1p08V_125C | 1.4718 | 1.5585 | -5.57% |
| sg13g2_xnor2_1 | B->Y | fall | slow_1p35V_125C | 0.9941 | 1.0132 | -1.88% |
| sg13g2_xnor2_1 | B->Y | fall | typ_1p50V_25C | 0.6895 | 0.6974 | -1.13% |
| sg13g2_mux2_1 | A0->X | rise | fast_1p32V_m40C | 0.6850 | 0.6933 | -1.20% |
| sg13g2_mux2_1 | A0->X | rise | fast_1p65V_m40C | 0.4940 | 0.4950 | -0.20% |
| sg13g2_mux2_1 | A0->X | rise | slow_1p08V_125C | 1.4875 | 1.4633 | +1.65% |
| sg13g2_mux2_1 | A0->X | rise | slow_1p35V_125C | 0.9942 | 0.9941 | +0.00% |
| sg13g2_mux2_1 | A0->X | rise | typ_1p50V_25C | 0.6763 | 0.6900 | -1.99% |
| sg13g2_mux2_1 | A0->X | fall | fast_1p32V_m40C | 0.6935 | 0.6980 | -0.64% |
| sg13g2_mux2_1 | A0->X | fall | fast_1p65V_m40C | 0.5187 | 0.5259 | -1.37% |
| sg13g2_mux2_1 | A0->X | fall | slow_1p08V_125C | 1.4926 | 1.4723 | +1.38% |
| sg13g2_mux2_1 | A0->X | fall | slow_1p35V_125C | 1.0286 | 1.0320 | -0.32% |
| sg13g2_mux2_1 | A0->X | fall | typ_1p50V_25C | 0.7135 | 0.7201 | -0.92% |
| sg13g2_mux2_1 | A1->X | rise | fast_1p32V_m40C | 0.6913 | 0.6934 | -0.30% |
| sg13g2_mux2_1 | A1->X | rise | fast_1p65V_m40C | 0.4988 | 0.4951 | +0.76% |
| sg13g2_mux2_1 | A1->X | rise | slow_1p08V_125C | 1.4900 | 1.4631 | +1.84% |
| sg13g2_mux2_1 | A1->X | rise | slow_1p35V_125C | 0.9929 | 0.9942 | -0.13% |
| sg13g2_mux2_1 | A1->X | rise | typ_1p50V_25C | 0.6830 | 0.6900 | -1.02% |
| sg13g2_mux2_1 | A1->X | fall | fast_1p32V_m40C | 0.6934 | 0.6980 | -0.65% |
| sg13g2_mux2_1 | A1->X | fall | fast_1p65V_m40C | 0.5183 | 0.5259 | -1.46% |
| sg13g2_mux2_1 | A1->X | fall | slow_1p08V_125C | 1.4931 | 1.4723 | +1.42% |
| sg13g2_mux2_1 | A1->X | fall | slow_1p35V_125C | 1.0290 | 1.0320 | -0.28% |
| sg13g2_mux2_1 | A1->X | fall | typ_1p50V_25C | 0.7134 | 0.7202 | -0.94% |
| sg13g2_mux2_1 | S->X | rise | fast_1p32V_m40C | 0.6771 | 0.6656 | +1.73% |
| sg13g2_mux2_1 | S->X | rise | fast_1p65V_m40C | 0.4744 | 0.4794 | -1.06% |
| sg13g2_mux2_1 | S->X | rise | slow_1p08V_125C | 1.4949 | 1.5118 | -1.11% |
| sg13g2_mux2_1 | S->X | rise | slow_1p35V_125C | 0.9840 | 1.0042 | -2.01% |
| sg13g2_mux2_1 | S->X | rise | typ_1p50V_25C | 0.7306 | 0.6879 | +6.21% |
| sg13g2_mux2_1 | S->X | fall | fast_1p32V_m40C | 0.6796 | 0.6787 | +0.13% |
| sg13g2_mux2_1 | S->X | fall | fast_1p65V_m40C | 0.4946 | 0.4764 | +3.82% |
| sg13g2_mux2_1 | S->X | fall | slow_1p08V_125C | 1.5159 | 1.5349 | -1.24% |
| sg13g2_mux2_1 | S->X | fall | slow_1p35V_125C | 1.0190 | 1.0218 | -0.27% |
| sg13g2_mux2_1 | S->X | fall | typ_1p50V_25C | 0.6895 | 0.6775 | +1.78% |
| sg13g2_buf_8 | A->X | rise | fast_1p32V_m40C | 0.6957 | 0.6909 | +0.68% |
| sg13g2_buf_8 | A->X | rise | fast_1p65V_m40C | 0.4994 | 0.4922 | +1.45% |
| sg13g2_buf_8 | A->X | rise | slow_1p08V_125C | 1.4682 | 1.4541 | +0.97% |
| sg13g2_buf_8 | A->X | rise | slow_1p35V_125C | 0.9899 | 0.9867 | +0.32% |
| sg13g2_buf_8 | A->X | rise | typ_1p50V_25C | 0.6859 | 0.6892 | -0.48% |
| sg13g2_buf_8 | A->X | fall | fast_1p32V_m40C | 0.6989 | 0.6971 | +0.25% |
| sg13g2_buf_8 | A->X | fall | fast_1p65V_m40C | 0.5094 | 0.5142 | -0.93% |
| sg13g2_buf_8 | A->X | fall | slow_1p08V_125C | 1.4921 | 1.4815 | +0.72% |
| sg13g2_buf_8 | A->X | fall | slow_1p35V_125C | 1.0226 | 1.0281 | -0.54% |
| sg13g2_buf_8 | A->X | fall | typ_1p50V_25C | 0.7043 | 0.7072 | -0.41% |

## 4. Temperature

The table gives ngspice's delay at each temperature of the sweep, and the slope d(125 C) - d(-40 C). The kit ships each process at one temperature, so it has no such column.

| cell | arc | edge | process | supply_V | -40C_ps | 27C_ps | 125C_ps | slope_ps | middle |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| sg13g2_nand2_2 | A->Y | rise | ff | 1.32 | 253.12 | 254.99 | 250.75 | -2.37 | 27 C outside the ends |
| sg13g2_nand2_2 | A->Y | fall | ff | 1.32 | 321.04 | 323.55 | 341.61 | +20.57 | - |
| sg13g2_nand2_2 | B->Y | rise | ff | 1.32 | 255.93 | 257.91 | 253.83 | -2.09 | 27 C outside the ends |
| sg13g2_nand2_2 | B->Y | fall | ff | 1.32 | 307.84 | 308.18 | 324.25 | +16.41 | - |
| sg13g2_nor3_1 | A->Y | rise | ff | 1.32 | 468.10 | 478.88 | 477.41 | +9.31 | 27 C outside the ends |
| sg13g2_nor3_1 | A->Y | fall | ff | 1.32 | 244.20 | 241.92 | 246.99 | +2.79 | 27 C outside the ends |
| sg13g2_nor3_1 | B->Y | rise | ff | 1.32 | 480.34 | 492.17 | 493.15 | +12.81 | - |
| sg13g2_nor3_1 | B->Y | fall | ff | 1.32 | 241.45 | 239.01 | 243.73 | +2.28 | 27 C outside the ends |
| sg13g2_nor3_1 | C->Y | rise | ff | 1.32 | 481.12 | 494.87 | 499.42 | +18.30 | - |
| sg13g2_nor3_1 | C->Y | fall | ff | 1.32 | 237.95 | 235.32 | 239.64 | +1.69 | 27 C outside the ends |
| sg13g2_a21oi_1 | A1->Y | rise | ff | 1.32 | 351.59 | 357.35 | 353.74 | +2.15 | 27 C outside the ends |
| sg13g2_a21oi_1 | A1->Y | fall | ff | 1.32 | 325.61 | 328.12 | 346.18 | +20.57 | - |
| sg13g2_a21oi_1 | A2->Y | rise | ff | 1.32 | 357.92 | 363.93 | 360.43 | +2.51 | 27 C outside the ends |
| sg13g2_a21oi_1 | A2->Y | fall | ff | 1.32 | 313.20 | 313.60 | 329.78 | +16.58 | - |
| sg13g2_a21oi_1 | B1->Y | rise | ff | 1.32 | 369.30 | 377.56 | 378.55 | +9.25 | - |
| sg13g2_a21oi_1 | B1->Y | fall | ff | 1.32 | 242.13 | 240.20 | 245.97 | +3.83 | 27 C outside the ends |
| sg13g2_xnor2_1 | A->Y | rise | ff | 1.32 | 357.62 | 363.79 | 360.52 | +2.90 | 27 C outside the ends |
| sg13g2_xnor2_1 | A->Y | fall | ff | 1.32 | 314.53 | 314.79 | 330.77 | +16.23 | - |
| sg13g2_xnor2_1 | B->Y | rise | ff | 1.32 | 371.72 | 379.85 | 380.19 | +8.47 | - |
| sg13g2_xnor2_1 | B->Y | fall | ff | 1.32 | 308.77 | 308.82 | 324.02 | +15.25 | - |
| sg13g2_mux2_1 | A0->X | rise | ff | 1.32 | 249.09 | 252.16 | 260.29 | +11.19 | - |
| sg13g2_mux2_1 | A0->X | fall | ff | 1.32 | 256.87 | 262.47 | 273.33 | +16.46 | - |
| sg13g2_mux2_1 | A1->X | rise | ff | 1.32 | 249.03 | 252.09 | 260.21 | +11.18 | - |
| sg13g2_mux2_1 | A1->X | fall | ff | 1.32 | 256.88 | 262.49 | 273.34 | +16.46 | - |
| sg13g2_mux2_1 | S->X | rise | ff | 1.32 | 252.99 | 259.70 | 265.03 | +12.04 | - |
| sg13g2_mux2_1 | S->X | fall | ff | 1.32 | 258.63 | 261.37 | 275.04 | +16.40 | - |
| sg13g2_buf_8 | A->X | rise | ff | 1.32 | 226.97 | 228.12 | 232.91 | +5.94 | - |
| sg13g2_buf_8 | A->X | fall | ff | 1.32 | 212.41 | 216.07 | 223.83 | +11.41 | - |
| sg13g2_nand2_2 | A->Y | rise | ff | 1.65 | 196.24 | 201.07 | 202.22 | +5.98 | - |
| sg13g2_nand2_2 | A->Y | fall | ff | 1.65 | 248.24 | 255.44 | 276.04 | +27.79 | - |
| sg13g2_nand2_2 | B->Y | rise | ff | 1.65 | 199.12 | 204.14 | 205.57 | +6.45 | - |
| sg13g2_nand2_2 | B->Y | fall | ff | 1.65 | 224.24 | 229.96 | 250.27 | +26.02 | - |
| sg13g2_nor3_1 | A->Y | rise | ff | 1.65 | 332.94 | 349.15 | 362.20 | +29.25 | - |
| sg13g2_nor3_1 | A->Y | fall | ff | 1.65 | 185.05 | 186.70 | 196.47 | +11.42 | - |
| sg13g2_nor3_1 | B->Y | rise | ff | 1.65 | 354.46 | 370.93 | 384.65 | +30.19 | - |
| sg13g2_nor3_1 | B->Y | fall | ff | 1.65 | 182.22 | 183.68 | 193.05 | +10.82 | - |
| sg13g2_nor3_1 | C->Y | rise | ff | 1.65 | 367.14 | 384.30 | 399.32 | +32.18 | - |
| sg13g2_nor3_1 | C->Y | fall | ff | 1.65 | 178.81 | 180.03 | 188.96 | +10.15 | - |
| sg13g2_a21oi_1 | A1->Y | rise | ff | 1.65 | 258.56 | 267.96 | 273.57 | +15.01 | - |
| sg13g2_a21oi_1 | A1->Y | fall | ff | 1.65 | 250.73 | 257.67 | 277.76 | +27.02 | - |
| sg13g2_a21oi_1 | A2->Y | rise | ff | 1.65 | 263.50 | 273.22 | 279.21 | +15.71 | - |
| sg13g2_a21oi_1 | A2->Y | fall | ff | 1.65 | 227.25 | 232.72 | 252.51 | +25.26 | - |
| sg13g2_a21oi_1 | B1->Y | rise | ff | 1.65 | 288.51 | 299.39 | 307.94 | +19.43 | - |
| sg13g2_a21oi_1 | B1->Y | fall | ff | 1.65 | 184.29 | 186.41 | 196.62 | +12.33 | - |
| sg13g2_xnor2_1 | A->Y | rise | ff | 1.65 | 263.63 | 273.42 | 279.48 | +15.85 | - |
| sg13g2_xnor2_1 | A->Y | fall | ff | 1.65 | 227.83 | 233.27 | 252.98 | +25.14 | - |
| sg13g2_xnor2_1 | B->Y | rise | ff | 1.65 | 289.16 | 299.68 | 307.47 | +18.31 | - |
| sg13g2_xnor2_1 | B->Y | fall | ff | 1.65 | 223.19 | 228.28 | 247.17 | +23.98 | - |
| sg13g2_mux2_1 | A0->X | rise | ff | 1.65 | 177.85 | 184.69 | 198.86 | +21.00 | - |
| sg13g2_mux2_1 | A0->X | fall | ff | 1.65 | 193.54 | 204.80 | 220.47 | +26.93 | - |
| sg13g2_mux2_1 | A1->X | rise | ff | 1.65 | 177.82 | 184.65 | 198.81 | +20.99 | - |
| sg13g2_mux2_1 | A1->X | fall | ff | 1.65 | 193.55 | 204.82 | 220.48 | +26.92 | - |
| sg13g2_mux2_1 | S->X | rise | ff | 1.65 | 182.23 | 193.33 | 204.21 | +21.98 | - |
| sg13g2_mux2_1 | S->X | fall | ff | 1.65 | 181.55 | 189.88 | 208.18 | +26.63 | - |
| sg13g2_buf_8 | A->X | rise | ff | 1.65 | 161.69 | 166.97 | 178.70 | +17.01 | - |
| sg13g2_buf_8 | A->X | fall | ff | 1.65 | 156.67 | 165.88 | 178.12 | +21.45 | - |
| sg13g2_nand2_2 | A->Y | rise | ss | 1.08 | 453.97 | 459.22 | 445.97 | -7.99 | 27 C outside the ends |
| sg13g2_nand2_2 | A->Y | fall | ss | 1.08 | 620.33 | 605.92 | 611.84 | -8.48 | 27 C outside the ends |
| sg13g2_nand2_2 | B->Y | rise | ss | 1.08 | 459.19 | 464.82 | 451.71 | -7.48 | 27 C outside the ends |
| sg13g2_nand2_2 | B->Y | fall | ss | 1.08 | 627.02 | 611.91 | 616.39 | -10.63 | 27 C outside the ends |
| sg13g2_nor3_1 | A->Y | rise | ss | 1.08 | 1140.94 | 1156.28 | 1105.64 | -35.30 | 27 C outside the ends |
| sg13g2_nor3_1 | A->Y | fall | ss | 1.08 | 421.08 | 414.29 | 414.56 | -6.52 | 27 C outside the ends |
| sg13g2_nor3_1 | B->Y | rise | ss | 1.08 | 1130.28 | 1145.39 | 1098.30 | -31.98 | 27 C outside the ends |
| sg13g2_nor3_1 | B->Y | fall | ss | 1.08 | 416.34 | 409.39 | 409.03 | -7.31 | - |
| sg13g2_nor3_1 | C->Y | rise | ss | 1.08 | 1098.19 | 1112.82 | 1070.43 | -27.76 | 27 C outside the ends |
| sg13g2_nor3_1 | C->Y | fall | ss | 1.08 | 410.16 | 402.95 | 401.87 | -8.29 | - |
| sg13g2_a21oi_1 | A1->Y | rise | ss | 1.08 | 788.07 | 798.59 | 766.70 | -21.38 | 27 C outside the ends |
| sg13g2_a21oi_1 | A1->Y | fall | ss | 1.08 | 629.07 | 615.41 | 623.13 | -5.94 | 27 C outside the ends |
| sg13g2_a21oi_1 | A2->Y | rise | ss | 1.08 | 801.96 | 813.30 | 781.53 | -20.43 | 27 C outside the ends |
| sg13g2_a21oi_1 | A2->Y | fall | ss | 1.08 | 637.35 | 623.07 | 629.48 | -7.87 | 27 C outside the ends |
| sg13g2_a21oi_1 | B1->Y | rise | ss | 1.08 | 782.34 | 793.82 | 767.03 | -15.31 | 27 C outside the ends |
| sg13g2_a21oi_1 | B1->Y | fall | ss | 1.08 | 417.81 | 410.59 | 410.03 | -7.77 | - |
| sg13g2_xnor2_1 | A->Y | rise | ss | 1.08 | 800.66 | 811.95 | 780.68 | -19.98 | 27 C outside the ends |
| sg13g2_xnor2_1 | A->Y | fall | ss | 1.08 | 681.26 | 668.51 | 669.21 | -12.05 | 27 C outside the ends |
| sg13g2_xnor2_1 | B->Y | rise | ss | 1.08 | 788.83 | 800.78 | 774.12 | -14.72 | 27 C outside the ends |
| sg13g2_xnor2_1 | B->Y | fall | ss | 1.08 | 669.59 | 655.49 | 654.73 | -14.87 | - |
| sg13g2_mux2_1 | A0->X | rise | ss | 1.08 | 536.95 | 537.49 | 525.74 | -11.21 | 27 C outside the ends |
| sg13g2_mux2_1 | A0->X | fall | ss | 1.08 | 556.48 | 551.48 | 541.83 | -14.65 | - |
| sg13g2_mux2_1 | A1->X | rise | ss | 1.08 | 536.69 | 537.24 | 525.50 | -11.19 | 27 C outside the ends |
| sg13g2_mux2_1 | A1->X | fall | ss | 1.08 | 556.48 | 551.48 | 541.83 | -14.65 | - |
| sg13g2_mux2_1 | S->X | rise | ss | 1.08 | 591.71 | 593.19 | 574.64 | -17.07 | 27 C outside the ends |
| sg13g2_mux2_1 | S->X | fall | ss | 1.08 | 604.16 | 595.35 | 584.91 | -19.25 | - |
| sg13g2_buf_8 | A->X | rise | ss | 1.08 | 495.84 | 494.61 | 477.67 | -18.17 | - |
| sg13g2_buf_8 | A->X | fall | ss | 1.08 | 467.20 | 460.15 | 451.41 | -15.80 | - |
| sg13g2_nand2_2 | A->Y | rise | ss | 1.35 | 321.31 | 330.53 | 332.82 | +11.52 | - |
| sg13g2_nand2_2 | A->Y | fall | ss | 1.35 | 392.15 | 398.79 | 421.34 | +29.19 | - |
| sg13g2_nand2_2 | B->Y | rise | ss | 1.35 | 324.94 | 334.46 | 336.99 | +12.04 | - |
| sg13g2_nand2_2 | B->Y | fall | ss | 1.35 | 388.09 | 393.80 | 414.91 | +26.82 | - |
| sg13g2_nor3_1 | A->Y | rise | ss | 1.35 | 682.89 | 716.79 | 727.25 | +44.36 | - |
| sg13g2_nor3_1 | A->Y | fall | ss | 1.35 | 301.40 | 303.88 | 312.61 | +11.21 | - |
| sg13g2_nor3_1 | B->Y | rise | ss | 1.35 | 687.63 | 720.92 | 733.55 | +45.93 | - |
| sg13g2_nor3_1 | B->Y | fall | ss | 1.35 | 298.22 | 300.46 | 308.66 | +10.44 | - |
| sg13g2_nor3_1 | C->Y | rise | ss | 1.35 | 676.10 | 709.35 | 725.44 | +49.34 | - |
| sg13g2_nor3_1 | C->Y | fall | ss | 1.35 | 294.10 | 296.03 | 303.62 | +9.52 | - |
| sg13g2_a21oi_1 | A1->Y | rise | ss | 1.35 | 492.82 | 513.93 | 519.85 | +27.03 | - |
| sg13g2_a21oi_1 | A1->Y | fall | ss | 1.35 | 398.12 | 405.23 | 428.76 | +30.64 | - |
| sg13g2_a21oi_1 | A2->Y | rise | ss | 1.35 | 502.05 | 523.86 | 530.22 | +28.17 | - |
| sg13g2_a21oi_1 | A2->Y | fall | ss | 1.35 | 394.99 | 401.32 | 423.64 | +28.65 | - |
| sg13g2_a21oi_1 | B1->Y | rise | ss | 1.35 | 502.25 | 524.40 | 534.53 | +32.28 | - |
| sg13g2_a21oi_1 | B1->Y | fall | ss | 1.35 | 298.71 | 301.09 | 309.73 | +11.02 | - |
| sg13g2_xnor2_1 | A->Y | rise | ss | 1.35 | 501.39 | 523.13 | 529.81 | +28.41 | - |
| sg13g2_xnor2_1 | A->Y | fall | ss | 1.35 | 402.82 | 414.75 | 439.52 | +36.69 | - |
| sg13g2_xnor2_1 | B->Y | rise | ss | 1.35 | 506.44 | 528.91 | 539.10 | +32.66 | - |
| sg13g2_xnor2_1 | B->Y | fall | ss | 1.35 | 390.36 | 401.14 | 425.64 | +35.28 | - |
| sg13g2_mux2_1 | A0->X | rise | ss | 1.35 | 337.23 | 346.61 | 357.18 | +19.96 | - |
| sg13g2_mux2_1 | A0->X | fall | ss | 1.35 | 356.33 | 366.96 | 379.77 | +23.44 | - |
| sg13g2_mux2_1 | A1->X | rise | ss | 1.35 | 337.13 | 346.51 | 357.07 | +19.94 | - |
| sg13g2_mux2_1 | A1->X | fall | ss | 1.35 | 356.34 | 366.97 | 379.78 | +23.44 | - |
| sg13g2_mux2_1 | S->X | rise | ss | 1.35 | 357.25 | 371.47 | 381.69 | +24.44 | - |
| sg13g2_mux2_1 | S->X | fall | ss | 1.35 | 364.93 | 373.54 | 389.38 | +24.44 | - |
| sg13g2_buf_8 | A->X | rise | ss | 1.35 | 310.75 | 317.78 | 324.12 | +13.38 | - |
| sg13g2_buf_8 | A->X | fall | ss | 1.35 | 296.81 | 303.88 | 313.25 | +16.43 | - |
| sg13g2_nand2_2 | A->Y | rise | tt | 1.2 | 328.58 | 332.12 | 326.48 | -2.09 | 27 C outside the ends |
| sg13g2_nand2_2 | A->Y | fall | tt | 1.2 | 422.91 | 419.12 | 433.19 | +10.28 | 27 C outside the ends |
| sg13g2_nand2_2 | B->Y | rise | tt | 1.2 | 332.24 | 336.00 | 330.43 | -1.80 | 27 C outside the ends |
| sg13g2_nand2_2 | B->Y | fall | tt | 1.2 | 420.26 | 414.67 | 426.44 | +6.18 | 27 C outside the ends |
| sg13g2_nor3_1 | A->Y | rise | tt | 1.2 | 709.00 | 724.34 | 711.69 | +2.69 | 27 C outside the ends |
| sg13g2_nor3_1 | A->Y | fall | tt | 1.2 | 310.35 | 306.26 | 308.96 | -1.39 | 27 C outside the ends |
| sg13g2_nor3_1 | B->Y | rise | tt | 1.2 | 711.57 | 727.40 | 717.57 | +6.00 | 27 C outside the ends |
| sg13g2_nor3_1 | B->Y | fall | tt | 1.2 | 307.20 | 302.99 | 305.26 | -1.93 | 27 C outside the ends |
| sg13g2_nor3_1 | C->Y | rise | tt | 1.2 | 697.96 | 715.18 | 710.16 | +12.20 | 27 C outside the ends |
| sg13g2_nor3_1 | C->Y | fall | tt | 1.2 | 303.06 | 298.69 | 300.48 | -2.58 | 27 C outside the ends |
| sg13g2_a21oi_1 | A1->Y | rise | tt | 1.2 | 509.66 | 518.62 | 508.68 | -0.98 | 27 C outside the ends |
| sg13g2_a21oi_1 | A1->Y | fall | tt | 1.2 | 429.46 | 425.89 | 440.66 | +11.21 | 27 C outside the ends |
| sg13g2_a21oi_1 | A2->Y | rise | tt | 1.2 | 519.00 | 528.42 | 518.60 | -0.40 | 27 C outside the ends |
| sg13g2_a21oi_1 | A2->Y | fall | tt | 1.2 | 427.83 | 422.54 | 435.23 | +7.40 | 27 C outside the ends |
| sg13g2_a21oi_1 | B1->Y | rise | tt | 1.2 | 516.81 | 527.95 | 523.29 | +6.48 | 27 C outside the ends |
| sg13g2_a21oi_1 | B1->Y | fall | tt | 1.2 | 307.67 | 303.60 | 306.38 | -1.28 | 27 C outside the ends |
| sg13g2_xnor2_1 | A->Y | rise | tt | 1.2 | 518.20 | 527.74 | 518.28 | +0.08 | 27 C outside the ends |
| sg13g2_xnor2_1 | A->Y | fall | tt | 1.2 | 434.92 | 433.76 | 447.06 | +12.14 | 27 C outside the ends |
| sg13g2_xnor2_1 | B->Y | rise | tt | 1.2 | 521.02 | 532.38 | 527.54 | +6.52 | 27 C outside the ends |
| sg13g2_xnor2_1 | B->Y | fall | tt | 1.2 | 422.86 | 420.21 | 433.42 | +10.56 | 27 C outside the ends |
| sg13g2_mux2_1 | A0->X | rise | tt | 1.2 | 358.71 | 359.30 | 359.73 | +1.01 | - |
| sg13g2_mux2_1 | A0->X | fall | tt | 1.2 | 367.92 | 368.05 | 371.30 | +3.39 | - |
| sg13g2_mux2_1 | A1->X | rise | tt | 1.2 | 358.59 | 359.18 | 359.60 | +1.00 | - |
| sg13g2_mux2_1 | A1->X | fall | tt | 1.2 | 367.93 | 368.06 | 371.31 | +3.39 | - |
| sg13g2_mux2_1 | S->X | rise | tt | 1.2 | 376.58 | 380.15 | 378.22 | +1.64 | 27 C outside the ends |
| sg13g2_mux2_1 | S->X | fall | tt | 1.2 | 384.46 | 381.06 | 385.93 | +1.47 | 27 C outside the ends |
| sg13g2_buf_8 | A->X | rise | tt | 1.2 | 329.83 | 328.44 | 324.86 | -4.97 | - |
| sg13g2_buf_8 | A->X | fall | tt | 1.2 | 306.67 | 304.68 | 305.44 | -1.23 | 27 C outside the ends |
| sg13g2_nand2_2 | A->Y | rise | tt | 1.5 | 252.72 | 258.94 | 260.75 | +8.02 | - |
| sg13g2_nand2_2 | A->Y | fall | tt | 1.5 | 301.79 | 307.22 | 326.86 | +25.08 | - |
| sg13g2_nand2_2 | B->Y | rise | tt | 1.5 | 255.69 | 262.05 | 264.04 | +8.35 | - |
| sg13g2_nand2_2 | B->Y | fall | tt | 1.5 | 288.56 | 292.43 | 310.64 | +22.08 | - |
| sg13g2_nor3_1 | A->Y | rise | tt | 1.5 | 472.00 | 494.60 | 508.26 | +36.26 | - |
| sg13g2_nor3_1 | A->Y | fall | tt | 1.5 | 236.71 | 237.39 | 245.03 | +8.32 | - |
| sg13g2_nor3_1 | B->Y | rise | tt | 1.5 | 486.63 | 509.63 | 525.06 | +38.43 | - |
| sg13g2_nor3_1 | B->Y | fall | tt | 1.5 | 233.91 | 234.42 | 241.74 | +7.83 | - |
| sg13g2_nor3_1 | C->Y | rise | tt | 1.5 | 489.44 | 513.59 | 531.63 | +42.19 | - |
| sg13g2_nor3_1 | C->Y | fall | tt | 1.5 | 230.37 | 230.67 | 237.61 | +7.24 | - |
| sg13g2_a21oi_1 | A1->Y | rise | tt | 1.5 | 352.90 | 366.65 | 373.66 | +20.76 | - |
| sg13g2_a21oi_1 | A1->Y | fall | tt | 1.5 | 305.91 | 311.42 | 331.25 | +25.34 | - |
| sg13g2_a21oi_1 | A2->Y | rise | tt | 1.5 | 359.55 | 373.73 | 381.06 | +21.52 | - |
| sg13g2_a21oi_1 | A2->Y | fall | tt | 1.5 | 293.44 | 297.47 | 315.99 | +22.56 | - |
| sg13g2_a21oi_1 | B1->Y | rise | tt | 1.5 | 373.97 | 389.57 | 400.30 | +26.33 | - |
| sg13g2_a21oi_1 | B1->Y | fall | tt | 1.5 | 234.73 | 235.74 | 244.01 | +9.28 | - |
| sg13g2_xnor2_1 | A->Y | rise | tt | 1.5 | 359.30 | 373.60 | 381.17 | +21.88 | - |
| sg13g2_xnor2_1 | A->Y | fall | tt | 1.5 | 294.70 | 298.71 | 320.27 | +25.56 | - |
| sg13g2_xnor2_1 | B->Y | rise | tt | 1.5 | 376.51 | 392.09 | 402.41 | +25.90 | - |
| sg13g2_xnor2_1 | B->Y | fall | tt | 1.5 | 289.49 | 293.22 | 310.86 | +21.37 | - |
| sg13g2_mux2_1 | A0->X | rise | tt | 1.5 | 240.77 | 248.13 | 260.96 | +20.19 | - |
| sg13g2_mux2_1 | A0->X | fall | tt | 1.5 | 254.42 | 265.34 | 281.42 | +27.01 | - |
| sg13g2_mux2_1 | A1->X | rise | tt | 1.5 | 240.71 | 248.07 | 260.88 | +20.17 | - |
| sg13g2_mux2_1 | A1->X | fall | tt | 1.5 | 254.43 | 265.36 | 281.44 | +27.01 | - |
| sg13g2_mux2_1 | S->X | rise | tt | 1.5 | 248.83 | 261.81 | 274.81 | +25.97 | - |
| sg13g2_mux2_1 | S->X | fall | tt | 1.5 | 250.95 | 258.47 | 276.18 | +25.24 | - |
| sg13g2_buf_8 | A->X | rise | tt | 1.5 | 220.90 | 226.60 | 236.52 | +15.62 | - |
| sg13g2_buf_8 | A->X | fall | tt | 1.5 | 207.43 | 215.75 | 228.05 | +20.62 | - |

## 5. Temperature-inversion supply

The slope d(125 C) - d(-40 C) of each arc and edge is taken at the typical process at 18 supplies from 1.65 V down to 0.8 V in 17 equal steps, from this project's own decks (templates/sens.sp, one a cell and temperature). The inversion supply is where the slope changes sign, by linear interpolation between the two supplies around it. A negative slope means the arc is faster hot.

| cell | arc | edge | slope_at_top_ps | slope_at_bottom_ps | inversion_supply_V |
|---|---|---|---:|---:|---:|
| sg13g2_nand2_2 | A->Y | rise | +11.18 | -127.83 | 1.241 |
| sg13g2_nand2_2 | A->Y | fall | +27.06 | -318.77 | 1.130 |
| sg13g2_nand2_2 | B->Y | rise | +11.56 | -128.30 | 1.235 |
| sg13g2_nand2_2 | B->Y | fall | +25.21 | -325.77 | 1.154 |
| sg13g2_nor3_1 | A->Y | rise | +42.68 | -508.63 | 1.189 |
| sg13g2_nor3_1 | A->Y | fall | +11.74 | -149.71 | 1.230 |
| sg13g2_nor3_1 | B->Y | rise | +43.89 | -500.31 | 1.176 |
| sg13g2_nor3_1 | B->Y | fall | +11.24 | -148.70 | 1.242 |
| sg13g2_nor3_1 | C->Y | rise | +46.20 | -484.01 | 1.150 |
| sg13g2_nor3_1 | C->Y | fall | +10.63 | -147.47 | 1.257 |
| sg13g2_a21oi_1 | A1->Y | rise | +24.80 | -314.56 | 1.208 |
| sg13g2_a21oi_1 | A1->Y | fall | +26.99 | -316.71 | 1.124 |
| sg13g2_a21oi_1 | A2->Y | rise | +25.67 | -316.94 | 1.203 |
| sg13g2_a21oi_1 | A2->Y | fall | +25.20 | -324.30 | 1.145 |
| sg13g2_a21oi_1 | B1->Y | rise | +29.36 | -303.02 | 1.158 |
| sg13g2_a21oi_1 | B1->Y | fall | +12.84 | -151.72 | 1.226 |
| sg13g2_xnor2_1 | A->Y | rise | +25.93 | -315.63 | 1.200 |
| sg13g2_xnor2_1 | A->Y | fall | +28.71 | -342.82 | 1.138 |
| sg13g2_xnor2_1 | B->Y | rise | +28.73 | -304.07 | 1.157 |
| sg13g2_xnor2_1 | B->Y | fall | +24.14 | -344.56 | 1.143 |
| sg13g2_mux2_1 | A0->X | rise | +23.68 | -193.30 | 1.192 |
| sg13g2_mux2_1 | A0->X | fall | +31.41 | -241.43 | 1.177 |
| sg13g2_mux2_1 | A1->X | rise | +23.66 | -194.04 | 1.192 |
| sg13g2_mux2_1 | A1->X | fall | +31.41 | -241.41 | 1.177 |
| sg13g2_mux2_1 | S->X | rise | +29.68 | -227.85 | 1.190 |
| sg13g2_mux2_1 | S->X | fall | +28.99 | -261.20 | 1.191 |
| sg13g2_buf_8 | A->X | rise | +19.80 | -162.45 | 1.249 |
| sg13g2_buf_8 | A->X | fall | +24.85 | -188.39 | 1.211 |

## 6. Kit tables against ngspice

Each histogram holds, at one shipped corner, the kit's cell_rise and cell_fall in its group without `when` against ngspice's greatest over side states, at every index point of the kit's tables of the cells' arcs, as (kit - ngspice) / ngspice. It is a finding, not a gate: signoff's reference check judges the written libraries.

```
fast_1p32V_m40C: 1372 entries, median +1.67%
   < -25%     26 ##
 -25..-20%      3 #
 -20..-15%      5 #
 -15..-10%     14 #
 -10.. -5%     72 ####
  -5.. +0%    318 ##############
  +0.. +5%    587 ##########################
  +5..+10%    256 ############
 +10..+15%     82 ####
 +15..+20%      4 #
 +20..+25%      1 #
  >= +25%      4 #
```

```
fast_1p65V_m40C: 1372 entries, median +1.45%
   < -25%     24 ##
 -25..-20%      8 #
 -20..-15%      8 #
 -15..-10%     13 #
 -10.. -5%     63 ###
  -5.. +0%    327 ###############
  +0.. +5%    623 ############################
  +5..+10%    240 ###########
 +10..+15%     55 ###
 +15..+20%      3 #
 +20..+25%      2 #
  >= +25%      6 #
```

```
slow_1p08V_125C: 1372 entries, median +1.72%
   < -25%     15 #
 -25..-20%     16 #
 -20..-15%      5 #
 -15..-10%     18 #
 -10.. -5%     58 ###
  -5.. +0%    275 #############
  +0.. +5%    630 ############################
  +5..+10%    255 ############
 +10..+15%     90 ####
 +15..+20%      6 #
 +20..+25%      2 #
  >= +25%      2 #
```

```
slow_1p35V_125C: 1372 entries, median +1.29%
   < -25%     17 #
 -25..-20%      9 #
 -20..-15%      8 #
 -15..-10%     22 #
 -10.. -5%     61 ###
  -5.. +0%    302 ##############
  +0.. +5%    646 #############################
  +5..+10%    235 ###########
 +10..+15%     62 ###
 +15..+20%      7 #
 +20..+25%      1 #
  >= +25%      2 #
```

```
typ_1p20V_25C: 1372 entries, median +1.94%
   < -25%     23 ##
 -25..-20%      6 #
 -20..-15%      6 #
 -15..-10%     17 #
 -10.. -5%     77 ####
  -5.. +0%    234 ###########
  +0.. +5%    646 #############################
  +5..+10%    261 ############
 +10..+15%     95 #####
 +15..+20%      4 #
 +20..+25%      2 #
  >= +25%      1 #
```

```
typ_1p50V_25C: 1372 entries, median +1.29%
   < -25%     15 #
 -25..-20%      3 #
 -20..-15%     10 #
 -15..-10%     10 #
 -10.. -5%     77 ####
  -5.. +0%    317 ##############
  +0.. +5%    650 #############################
  +5..+10%    233 ###########
 +10..+15%     49 ###
 +15..+20%      2 #
 +20..+25%      2 #
  >= +25%      4 #
```

## 7. Extrapolation

No corner of this report lies beyond the models' range (-40 to 125 C, and LV supplies up to 1.65 V, SG13G2 Process Specification, sections 1.2 and 2.1).
