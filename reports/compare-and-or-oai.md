# Kit against ngspice: supply and temperature scaling

Made by `alvos compare -lib ihp-sg13g2 -cells {sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1 sg13g2_a22oi_1 sg13g2_a221oi_1} -inversion all -jobs 4 -report reports/compare-and-or-oai.md` at 2026-12-25 01:11 UTC, inversion decks 12 run and 0 found in the cache. Cells: sg13g2_a21o_1, sg13g2_a21o_2, sg13g2_a21oi_2, sg13g2_o21ai_1, sg13g2_a22oi_1, sg13g2_a221oi_1. Each figure is taken at the kit's middle index values of its arc (the fourth of seven of index_1 and index_2 in the typical corner's file, the same at every corner). The kit's value is a lookup in its group without `when`; ngspice's is the greatest over the arc's side states in this project's records under build/sweep, as write-lib's default table holds it. A quotient is positive when the delay grows as the supply drops.

## 1. Findings

An arc and edge is named where the kit's two-supply quotient and ngspice's differ in sign, or in size by more than 25% of ngspice's (the kit-median bar of the specification), worst first.

1. sg13g2_a221oi_1 C1->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3052 ps/mV, ngspice +0.2260 ps/mV; the kit's is 35% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-25 01:11 UTC).
2. sg13g2_a21oi_2 B1->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3019 ps/mV, ngspice +0.2255 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-25 01:11 UTC).
3. sg13g2_o21ai_1 B1->Y rise, fast -40 C, 1.32 to 1.65 V: the kit says +0.2197 ps/mV, ngspice +0.1729 ps/mV; the kit's is 27% larger (records build/sweep/fast_1p32V_m40C and build/sweep/fast_1p65V_m40C, the compare run of 2026-12-25 01:11 UTC).

## 2. Supply scaling

The table gives each arc's two-supply quotient at each shipped process and temperature with two supplies.

| cell | arc | edge | supplies | kit_ps/mV | ngspice_ps/mV | kit/ngspice | finding |
|---|---|---|---|---:|---:|---:|---:|
| sg13g2_a21o_1 | A1->X | rise | fast -40 C, 1.32-1.65 V | +0.2070 | +0.2093 | 0.989 | - |
| sg13g2_a21o_1 | A1->X | fall | fast -40 C, 1.32-1.65 V | +0.1996 | +0.1975 | 1.011 | - |
| sg13g2_a21o_1 | A2->X | rise | fast -40 C, 1.32-1.65 V | +0.2228 | +0.2270 | 0.981 | - |
| sg13g2_a21o_1 | A2->X | fall | fast -40 C, 1.32-1.65 V | +0.2042 | +0.2021 | 1.01 | - |
| sg13g2_a21o_1 | B1->X | rise | fast -40 C, 1.32-1.65 V | +0.2185 | +0.2063 | 1.059 | - |
| sg13g2_a21o_1 | B1->X | fall | fast -40 C, 1.32-1.65 V | +0.1755 | +0.1722 | 1.019 | - |
| sg13g2_a21o_2 | A1->X | rise | fast -40 C, 1.32-1.65 V | +0.2276 | +0.2228 | 1.022 | - |
| sg13g2_a21o_2 | A1->X | fall | fast -40 C, 1.32-1.65 V | +0.2267 | +0.2165 | 1.047 | - |
| sg13g2_a21o_2 | A2->X | rise | fast -40 C, 1.32-1.65 V | +0.2420 | +0.2399 | 1.009 | - |
| sg13g2_a21o_2 | A2->X | fall | fast -40 C, 1.32-1.65 V | +0.2321 | +0.2215 | 1.048 | - |
| sg13g2_a21o_2 | B1->X | rise | fast -40 C, 1.32-1.65 V | +0.2348 | +0.2183 | 1.076 | - |
| sg13g2_a21o_2 | B1->X | fall | fast -40 C, 1.32-1.65 V | +0.2079 | +0.1962 | 1.06 | - |
| sg13g2_a21oi_2 | A1->Y | rise | fast -40 C, 1.32-1.65 V | +0.3103 | +0.2775 | 1.118 | - |
| sg13g2_a21oi_2 | A1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2726 | +0.2244 | 1.215 | - |
| sg13g2_a21oi_2 | A2->Y | rise | fast -40 C, 1.32-1.65 V | +0.3137 | +0.2810 | 1.117 | - |
| sg13g2_a21oi_2 | A2->Y | fall | fast -40 C, 1.32-1.65 V | +0.2897 | +0.2570 | 1.127 | - |
| sg13g2_a21oi_2 | B1->Y | rise | fast -40 C, 1.32-1.65 V | +0.2832 | +0.2418 | 1.171 | - |
| sg13g2_a21oi_2 | B1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2105 | +0.1750 | 1.203 | - |
| sg13g2_o21ai_1 | A1->Y | rise | fast -40 C, 1.32-1.65 V | +0.3502 | +0.3279 | 1.068 | - |
| sg13g2_o21ai_1 | A1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2714 | +0.2469 | 1.099 | - |
| sg13g2_o21ai_1 | A2->Y | rise | fast -40 C, 1.32-1.65 V | +0.3231 | +0.2930 | 1.103 | - |
| sg13g2_o21ai_1 | A2->Y | fall | fast -40 C, 1.32-1.65 V | +0.2672 | +0.2432 | 1.099 | - |
| sg13g2_o21ai_1 | B1->Y | rise | fast -40 C, 1.32-1.65 V | +0.2197 | +0.1729 | 1.271 | the kit's is 27% larger |
| sg13g2_o21ai_1 | B1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2451 | +0.2097 | 1.169 | - |
| sg13g2_a22oi_1 | A1->Y | rise | fast -40 C, 1.32-1.65 V | +0.3158 | +0.2934 | 1.076 | - |
| sg13g2_a22oi_1 | A1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2762 | +0.2313 | 1.194 | - |
| sg13g2_a22oi_1 | A2->Y | rise | fast -40 C, 1.32-1.65 V | +0.3184 | +0.2978 | 1.069 | - |
| sg13g2_a22oi_1 | A2->Y | fall | fast -40 C, 1.32-1.65 V | +0.2929 | +0.2651 | 1.105 | - |
| sg13g2_a22oi_1 | B1->Y | rise | fast -40 C, 1.32-1.65 V | +0.2918 | +0.2559 | 1.14 | - |
| sg13g2_a22oi_1 | B1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2840 | +0.2541 | 1.117 | - |
| sg13g2_a22oi_1 | B2->Y | rise | fast -40 C, 1.32-1.65 V | +0.3015 | +0.2514 | 1.199 | - |
| sg13g2_a22oi_1 | B2->Y | fall | fast -40 C, 1.32-1.65 V | +0.2680 | +0.2206 | 1.215 | - |
| sg13g2_a221oi_1 | A1->Y | rise | fast -40 C, 1.32-1.65 V | +0.4485 | +0.4383 | 1.023 | - |
| sg13g2_a221oi_1 | A1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2842 | +0.2362 | 1.204 | - |
| sg13g2_a221oi_1 | A2->Y | rise | fast -40 C, 1.32-1.65 V | +0.4549 | +0.4461 | 1.02 | - |
| sg13g2_a221oi_1 | A2->Y | fall | fast -40 C, 1.32-1.65 V | +0.3019 | +0.2698 | 1.119 | - |
| sg13g2_a221oi_1 | B1->Y | rise | fast -40 C, 1.32-1.65 V | +0.4200 | +0.4003 | 1.049 | - |
| sg13g2_a221oi_1 | B1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2843 | +0.2280 | 1.247 | - |
| sg13g2_a221oi_1 | B2->Y | rise | fast -40 C, 1.32-1.65 V | +0.4254 | +0.4080 | 1.043 | - |
| sg13g2_a221oi_1 | B2->Y | fall | fast -40 C, 1.32-1.65 V | +0.2998 | +0.2615 | 1.146 | - |
| sg13g2_a221oi_1 | C1->Y | rise | fast -40 C, 1.32-1.65 V | +0.3448 | +0.3631 | 0.95 | - |
| sg13g2_a221oi_1 | C1->Y | fall | fast -40 C, 1.32-1.65 V | +0.2137 | +0.1745 | 1.225 | - |
| sg13g2_a21o_1 | A1->X | rise | slow 125 C, 1.08-1.35 V | +0.6635 | +0.6265 | 1.059 | - |
| sg13g2_a21o_1 | A1->X | fall | slow 125 C, 1.08-1.35 V | +0.6383 | +0.6124 | 1.042 | - |
| sg13g2_a21o_1 | A2->X | rise | slow 125 C, 1.08-1.35 V | +0.6905 | +0.6594 | 1.047 | - |
| sg13g2_a21o_1 | A2->X | fall | slow 125 C, 1.08-1.35 V | +0.6510 | +0.6259 | 1.04 | - |
| sg13g2_a21o_1 | B1->X | rise | slow 125 C, 1.08-1.35 V | +0.5991 | +0.5778 | 1.037 | - |
| sg13g2_a21o_1 | B1->X | fall | slow 125 C, 1.08-1.35 V | +0.5945 | +0.5620 | 1.058 | - |
| sg13g2_a21o_2 | A1->X | rise | slow 125 C, 1.08-1.35 V | +0.6934 | +0.6374 | 1.088 | - |
| sg13g2_a21o_2 | A1->X | fall | slow 125 C, 1.08-1.35 V | +0.7055 | +0.6570 | 1.074 | - |
| sg13g2_a21o_2 | A2->X | rise | slow 125 C, 1.08-1.35 V | +0.7180 | +0.6695 | 1.073 | - |
| sg13g2_a21o_2 | A2->X | fall | slow 125 C, 1.08-1.35 V | +0.7217 | +0.6748 | 1.069 | - |
| sg13g2_a21o_2 | B1->X | rise | slow 125 C, 1.08-1.35 V | +0.6240 | +0.5849 | 1.067 | - |
| sg13g2_a21o_2 | B1->X | fall | slow 125 C, 1.08-1.35 V | +0.6634 | +0.6036 | 1.099 | - |
| sg13g2_a21oi_2 | A1->Y | rise | slow 125 C, 1.08-1.35 V | +0.9289 | +0.8971 | 1.035 | - |
| sg13g2_a21oi_2 | A1->Y | fall | slow 125 C, 1.08-1.35 V | +0.7463 | +0.7074 | 1.055 | - |
| sg13g2_a21oi_2 | A2->Y | rise | slow 125 C, 1.08-1.35 V | +0.9423 | +0.9112 | 1.034 | - |
| sg13g2_a21oi_2 | A2->Y | fall | slow 125 C, 1.08-1.35 V | +0.7920 | +0.7472 | 1.06 | - |
| sg13g2_a21oi_2 | B1->Y | rise | slow 125 C, 1.08-1.35 V | +0.8705 | +0.8479 | 1.027 | - |
| sg13g2_a21oi_2 | B1->Y | fall | slow 125 C, 1.08-1.35 V | +0.4471 | +0.3676 | 1.216 | - |
| sg13g2_o21ai_1 | A1->Y | rise | slow 125 C, 1.08-1.35 V | +1.0577 | +1.0527 | 1.005 | - |
| sg13g2_o21ai_1 | A1->Y | fall | slow 125 C, 1.08-1.35 V | +0.7619 | +0.7372 | 1.034 | - |
| sg13g2_o21ai_1 | A2->Y | rise | slow 125 C, 1.08-1.35 V | +0.9964 | +0.9906 | 1.006 | - |
| sg13g2_o21ai_1 | A2->Y | fall | slow 125 C, 1.08-1.35 V | +0.7462 | +0.7186 | 1.038 | - |
| sg13g2_o21ai_1 | B1->Y | rise | slow 125 C, 1.08-1.35 V | +0.5228 | +0.4806 | 1.088 | - |
| sg13g2_o21ai_1 | B1->Y | fall | slow 125 C, 1.08-1.35 V | +0.6933 | +0.6887 | 1.007 | - |
| sg13g2_a22oi_1 | A1->Y | rise | slow 125 C, 1.08-1.35 V | +0.9482 | +0.9540 | 0.994 | - |
| sg13g2_a22oi_1 | A1->Y | fall | slow 125 C, 1.08-1.35 V | +0.7602 | +0.7432 | 1.023 | - |
| sg13g2_a22oi_1 | A2->Y | rise | slow 125 C, 1.08-1.35 V | +0.9596 | +0.9706 | 0.989 | - |
| sg13g2_a22oi_1 | A2->Y | fall | slow 125 C, 1.08-1.35 V | +0.8040 | +0.7858 | 1.023 | - |
| sg13g2_a22oi_1 | B1->Y | rise | slow 125 C, 1.08-1.35 V | +0.8951 | +0.8900 | 1.006 | - |
| sg13g2_a22oi_1 | B1->Y | fall | slow 125 C, 1.08-1.35 V | +0.7758 | +0.7427 | 1.044 | - |
| sg13g2_a22oi_1 | B2->Y | rise | slow 125 C, 1.08-1.35 V | +0.8811 | +0.8732 | 1.009 | - |
| sg13g2_a22oi_1 | B2->Y | fall | slow 125 C, 1.08-1.35 V | +0.7299 | +0.7001 | 1.043 | - |
| sg13g2_a221oi_1 | A1->Y | rise | slow 125 C, 1.08-1.35 V | +1.4732 | +1.4655 | 1.005 | - |
| sg13g2_a221oi_1 | A1->Y | fall | slow 125 C, 1.08-1.35 V | +0.7850 | +0.7607 | 1.032 | - |
| sg13g2_a221oi_1 | A2->Y | rise | slow 125 C, 1.08-1.35 V | +1.4934 | +1.4916 | 1.001 | - |
| sg13g2_a221oi_1 | A2->Y | fall | slow 125 C, 1.08-1.35 V | +0.8304 | +0.8026 | 1.035 | - |
| sg13g2_a221oi_1 | B1->Y | rise | slow 125 C, 1.08-1.35 V | +1.4098 | +1.3975 | 1.009 | - |
| sg13g2_a221oi_1 | B1->Y | fall | slow 125 C, 1.08-1.35 V | +0.7515 | +0.7250 | 1.037 | - |
| sg13g2_a221oi_1 | B2->Y | rise | slow 125 C, 1.08-1.35 V | +1.4308 | +1.4237 | 1.005 | - |
| sg13g2_a221oi_1 | B2->Y | fall | slow 125 C, 1.08-1.35 V | +0.8000 | +0.7671 | 1.043 | - |
| sg13g2_a221oi_1 | C1->Y | rise | slow 125 C, 1.08-1.35 V | +1.1003 | +1.3347 | 0.824 | - |
| sg13g2_a221oi_1 | C1->Y | fall | slow 125 C, 1.08-1.35 V | +0.4524 | +0.3734 | 1.212 | - |
| sg13g2_a21o_1 | A1->X | rise | typical 25 C, 1.2-1.5 V | +0.3830 | +0.3692 | 1.037 | - |
| sg13g2_a21o_1 | A1->X | fall | typical 25 C, 1.2-1.5 V | +0.3630 | +0.3587 | 1.012 | - |
| sg13g2_a21o_1 | A2->X | rise | typical 25 C, 1.2-1.5 V | +0.4027 | +0.3933 | 1.024 | - |
| sg13g2_a21o_1 | A2->X | fall | typical 25 C, 1.2-1.5 V | +0.3721 | +0.3676 | 1.012 | - |
| sg13g2_a21o_1 | B1->X | rise | typical 25 C, 1.2-1.5 V | +0.3553 | +0.3473 | 1.023 | - |
| sg13g2_a21o_1 | B1->X | fall | typical 25 C, 1.2-1.5 V | +0.3250 | +0.3195 | 1.017 | - |
| sg13g2_a21o_2 | A1->X | rise | typical 25 C, 1.2-1.5 V | +0.4065 | +0.3810 | 1.067 | - |
| sg13g2_a21o_2 | A1->X | fall | typical 25 C, 1.2-1.5 V | +0.4056 | +0.3852 | 1.053 | - |
| sg13g2_a21o_2 | A2->X | rise | typical 25 C, 1.2-1.5 V | +0.4235 | +0.4033 | 1.05 | - |
| sg13g2_a21o_2 | A2->X | fall | typical 25 C, 1.2-1.5 V | +0.4155 | +0.3949 | 1.052 | - |
| sg13g2_a21o_2 | B1->X | rise | typical 25 C, 1.2-1.5 V | +0.3729 | +0.3579 | 1.042 | - |
| sg13g2_a21o_2 | B1->X | fall | typical 25 C, 1.2-1.5 V | +0.3729 | +0.3474 | 1.074 | - |
| sg13g2_a21oi_2 | A1->Y | rise | typical 25 C, 1.2-1.5 V | +0.5255 | +0.4983 | 1.055 | - |
| sg13g2_a21oi_2 | A1->Y | fall | typical 25 C, 1.2-1.5 V | +0.4348 | +0.3764 | 1.155 | - |
| sg13g2_a21oi_2 | A2->Y | rise | typical 25 C, 1.2-1.5 V | +0.5319 | +0.5062 | 1.051 | - |
| sg13g2_a21oi_2 | A2->Y | fall | typical 25 C, 1.2-1.5 V | +0.4636 | +0.4103 | 1.13 | - |
| sg13g2_a21oi_2 | B1->Y | rise | typical 25 C, 1.2-1.5 V | +0.4818 | +0.4556 | 1.058 | - |
| sg13g2_a21oi_2 | B1->Y | fall | typical 25 C, 1.2-1.5 V | +0.3019 | +0.2255 | 1.338 | the kit's is 34% larger |
| sg13g2_o21ai_1 | A1->Y | rise | typical 25 C, 1.2-1.5 V | +0.6024 | +0.5933 | 1.015 | - |
| sg13g2_o21ai_1 | A1->Y | fall | typical 25 C, 1.2-1.5 V | +0.4382 | +0.3978 | 1.102 | - |
| sg13g2_o21ai_1 | A2->Y | rise | typical 25 C, 1.2-1.5 V | +0.5565 | +0.5450 | 1.021 | - |
| sg13g2_o21ai_1 | A2->Y | fall | typical 25 C, 1.2-1.5 V | +0.4304 | +0.3886 | 1.107 | - |
| sg13g2_o21ai_1 | B1->Y | rise | typical 25 C, 1.2-1.5 V | +0.3279 | +0.2772 | 1.183 | - |
| sg13g2_o21ai_1 | B1->Y | fall | typical 25 C, 1.2-1.5 V | +0.3983 | +0.3587 | 1.11 | - |
| sg13g2_a22oi_1 | A1->Y | rise | typical 25 C, 1.2-1.5 V | +0.5357 | +0.5295 | 1.012 | - |
| sg13g2_a22oi_1 | A1->Y | fall | typical 25 C, 1.2-1.5 V | +0.4419 | +0.3934 | 1.123 | - |
| sg13g2_a22oi_1 | A2->Y | rise | typical 25 C, 1.2-1.5 V | +0.5419 | +0.5385 | 1.006 | - |
| sg13g2_a22oi_1 | A2->Y | fall | typical 25 C, 1.2-1.5 V | +0.4686 | +0.4289 | 1.093 | - |
| sg13g2_a22oi_1 | B1->Y | rise | typical 25 C, 1.2-1.5 V | +0.4952 | +0.4789 | 1.034 | - |
| sg13g2_a22oi_1 | B1->Y | fall | typical 25 C, 1.2-1.5 V | +0.4532 | +0.4064 | 1.115 | - |
| sg13g2_a22oi_1 | B2->Y | rise | typical 25 C, 1.2-1.5 V | +0.4881 | +0.4697 | 1.039 | - |
| sg13g2_a22oi_1 | B2->Y | fall | typical 25 C, 1.2-1.5 V | +0.4256 | +0.3711 | 1.147 | - |
| sg13g2_a221oi_1 | A1->Y | rise | typical 25 C, 1.2-1.5 V | +0.8089 | +0.8076 | 1.002 | - |
| sg13g2_a221oi_1 | A1->Y | fall | typical 25 C, 1.2-1.5 V | +0.4530 | +0.4030 | 1.124 | - |
| sg13g2_a221oi_1 | A2->Y | rise | typical 25 C, 1.2-1.5 V | +0.8202 | +0.8218 | 0.998 | - |
| sg13g2_a221oi_1 | A2->Y | fall | typical 25 C, 1.2-1.5 V | +0.4821 | +0.4380 | 1.101 | - |
| sg13g2_a221oi_1 | B1->Y | rise | typical 25 C, 1.2-1.5 V | +0.7636 | +0.7545 | 1.012 | - |
| sg13g2_a221oi_1 | B1->Y | fall | typical 25 C, 1.2-1.5 V | +0.4374 | +0.3843 | 1.138 | - |
| sg13g2_a221oi_1 | B2->Y | rise | typical 25 C, 1.2-1.5 V | +0.7745 | +0.7690 | 1.007 | - |
| sg13g2_a221oi_1 | B2->Y | fall | typical 25 C, 1.2-1.5 V | +0.4667 | +0.4191 | 1.114 | - |
| sg13g2_a221oi_1 | C1->Y | rise | typical 25 C, 1.2-1.5 V | +0.5905 | +0.7047 | 0.838 | - |
| sg13g2_a221oi_1 | C1->Y | fall | typical 25 C, 1.2-1.5 V | +0.3052 | +0.2260 | 1.351 | the kit's is 35% larger |

## 3. Corner ratios

The table gives each shipped corner's delay over its delay at typ_1p20V_25C.

| cell | arc | edge | corner | kit | ngspice | kit/ngspice |
|---|---|---|---|---:|---:|---:|
| sg13g2_a21o_1 | A1->X | rise | fast_1p32V_m40C | 0.6979 | 0.6995 | -0.24% |
| sg13g2_a21o_1 | A1->X | rise | fast_1p65V_m40C | 0.5128 | 0.5114 | +0.27% |
| sg13g2_a21o_1 | A1->X | rise | slow_1p08V_125C | 1.4814 | 1.4579 | +1.62% |
| sg13g2_a21o_1 | A1->X | rise | slow_1p35V_125C | 0.9959 | 0.9972 | -0.13% |
| sg13g2_a21o_1 | A1->X | rise | typ_1p50V_25C | 0.6886 | 0.6984 | -1.39% |
| sg13g2_a21o_1 | A1->X | fall | fast_1p32V_m40C | 0.6703 | 0.6708 | -0.07% |
| sg13g2_a21o_1 | A1->X | fall | fast_1p65V_m40C | 0.4743 | 0.4762 | -0.39% |
| sg13g2_a21o_1 | A1->X | fall | slow_1p08V_125C | 1.5283 | 1.5109 | +1.15% |
| sg13g2_a21o_1 | A1->X | fall | slow_1p35V_125C | 1.0154 | 1.0171 | -0.17% |
| sg13g2_a21o_1 | A1->X | fall | typ_1p50V_25C | 0.6760 | 0.6787 | -0.40% |
| sg13g2_a21o_1 | A2->X | rise | fast_1p32V_m40C | 0.6821 | 0.6837 | -0.23% |
| sg13g2_a21o_1 | A2->X | rise | fast_1p65V_m40C | 0.4828 | 0.4803 | +0.52% |
| sg13g2_a21o_1 | A2->X | rise | slow_1p08V_125C | 1.4929 | 1.4730 | +1.35% |
| sg13g2_a21o_1 | A2->X | rise | slow_1p35V_125C | 0.9873 | 0.9896 | -0.23% |
| sg13g2_a21o_1 | A2->X | rise | typ_1p50V_25C | 0.6725 | 0.6797 | -1.06% |
| sg13g2_a21o_1 | A2->X | fall | fast_1p32V_m40C | 0.6749 | 0.6763 | -0.21% |
| sg13g2_a21o_1 | A2->X | fall | fast_1p65V_m40C | 0.4829 | 0.4863 | -0.71% |
| sg13g2_a21o_1 | A2->X | fall | slow_1p08V_125C | 1.5173 | 1.5013 | +1.07% |
| sg13g2_a21o_1 | A2->X | fall | slow_1p35V_125C | 1.0164 | 1.0199 | -0.34% |
| sg13g2_a21o_1 | A2->X | fall | typ_1p50V_25C | 0.6819 | 0.6858 | -0.58% |
| sg13g2_a21o_1 | B1->X | rise | fast_1p32V_m40C | 0.6804 | 0.6810 | -0.09% |
| sg13g2_a21o_1 | B1->X | rise | fast_1p65V_m40C | 0.4603 | 0.4731 | -2.71% |
| sg13g2_a21o_1 | B1->X | rise | slow_1p08V_125C | 1.4852 | 1.4674 | +1.21% |
| sg13g2_a21o_1 | B1->X | rise | slow_1p35V_125C | 0.9915 | 0.9911 | +0.04% |
| sg13g2_a21o_1 | B1->X | rise | typ_1p50V_25C | 0.6747 | 0.6818 | -1.05% |
| sg13g2_a21o_1 | B1->X | fall | fast_1p32V_m40C | 0.6948 | 0.6960 | -0.18% |
| sg13g2_a21o_1 | B1->X | fall | fast_1p65V_m40C | 0.5269 | 0.5310 | -0.77% |
| sg13g2_a21o_1 | B1->X | fall | slow_1p08V_125C | 1.5012 | 1.4797 | +1.45% |
| sg13g2_a21o_1 | B1->X | fall | slow_1p35V_125C | 1.0359 | 1.0391 | -0.31% |
| sg13g2_a21o_1 | B1->X | fall | typ_1p50V_25C | 0.7173 | 0.7217 | -0.61% |
| sg13g2_a21o_2 | A1->X | rise | fast_1p32V_m40C | 0.7034 | 0.7055 | -0.31% |
| sg13g2_a21o_2 | A1->X | rise | fast_1p65V_m40C | 0.5108 | 0.5114 | -0.10% |
| sg13g2_a21o_2 | A1->X | rise | slow_1p08V_125C | 1.4695 | 1.4471 | +1.55% |
| sg13g2_a21o_2 | A1->X | rise | slow_1p35V_125C | 0.9896 | 0.9926 | -0.30% |
| sg13g2_a21o_2 | A1->X | rise | typ_1p50V_25C | 0.6874 | 0.6981 | -1.53% |
| sg13g2_a21o_2 | A1->X | fall | fast_1p32V_m40C | 0.6802 | 0.6831 | -0.43% |
| sg13g2_a21o_2 | A1->X | fall | fast_1p65V_m40C | 0.4857 | 0.4910 | -1.09% |
| sg13g2_a21o_2 | A1->X | fall | slow_1p08V_125C | 1.5041 | 1.4894 | +0.99% |
| sg13g2_a21o_2 | A1->X | fall | slow_1p35V_125C | 1.0090 | 1.0125 | -0.35% |
| sg13g2_a21o_2 | A1->X | fall | typ_1p50V_25C | 0.6837 | 0.6894 | -0.83% |
| sg13g2_a21o_2 | A2->X | rise | fast_1p32V_m40C | 0.6878 | 0.6896 | -0.26% |
| sg13g2_a21o_2 | A2->X | rise | fast_1p65V_m40C | 0.4815 | 0.4803 | +0.25% |
| sg13g2_a21o_2 | A2->X | rise | slow_1p08V_125C | 1.4840 | 1.4643 | +1.34% |
| sg13g2_a21o_2 | A2->X | rise | slow_1p35V_125C | 0.9833 | 0.9865 | -0.32% |
| sg13g2_a21o_2 | A2->X | rise | typ_1p50V_25C | 0.6719 | 0.6801 | -1.21% |
| sg13g2_a21o_2 | A2->X | fall | fast_1p32V_m40C | 0.6837 | 0.6869 | -0.47% |
| sg13g2_a21o_2 | A2->X | fall | fast_1p65V_m40C | 0.4922 | 0.4990 | -1.36% |
| sg13g2_a21o_2 | A2->X | fall | slow_1p08V_125C | 1.4975 | 1.4842 | +0.89% |
| sg13g2_a21o_2 | A2->X | fall | slow_1p35V_125C | 1.0104 | 1.0158 | -0.53% |
| sg13g2_a21o_2 | A2->X | fall | typ_1p50V_25C | 0.6884 | 0.6954 | -1.01% |
| sg13g2_a21o_2 | B1->X | rise | fast_1p32V_m40C | 0.6870 | 0.6876 | -0.09% |
| sg13g2_a21o_2 | B1->X | rise | fast_1p65V_m40C | 0.4635 | 0.4749 | -2.40% |
| sg13g2_a21o_2 | B1->X | rise | slow_1p08V_125C | 1.4720 | 1.4541 | +1.23% |
| sg13g2_a21o_2 | B1->X | rise | slow_1p35V_125C | 0.9861 | 0.9879 | -0.18% |
| sg13g2_a21o_2 | B1->X | rise | typ_1p50V_25C | 0.6774 | 0.6830 | -0.83% |
| sg13g2_a21o_2 | B1->X | fall | fast_1p32V_m40C | 0.7035 | 0.7091 | -0.80% |
| sg13g2_a21o_2 | B1->X | fall | fast_1p65V_m40C | 0.5327 | 0.5420 | -1.72% |
| sg13g2_a21o_2 | B1->X | fall | slow_1p08V_125C | 1.4716 | 1.4526 | +1.30% |
| sg13g2_a21o_2 | B1->X | fall | slow_1p35V_125C | 1.0255 | 1.0318 | -0.61% |
| sg13g2_a21o_2 | B1->X | fall | typ_1p50V_25C | 0.7214 | 0.7309 | -1.30% |
| sg13g2_a21oi_2 | A1->Y | rise | fast_1p32V_m40C | 0.6856 | 0.6796 | +0.89% |
| sg13g2_a21oi_2 | A1->Y | rise | fast_1p65V_m40C | 0.4951 | 0.5004 | -1.06% |
| sg13g2_a21oi_2 | A1->Y | rise | slow_1p08V_125C | 1.4638 | 1.4754 | -0.79% |
| sg13g2_a21oi_2 | A1->Y | rise | slow_1p35V_125C | 0.9972 | 1.0014 | -0.42% |
| sg13g2_a21oi_2 | A1->Y | rise | typ_1p50V_25C | 0.7067 | 0.7074 | -0.11% |
| sg13g2_a21oi_2 | A1->Y | fall | fast_1p32V_m40C | 0.7654 | 0.7663 | -0.11% |
| sg13g2_a21oi_2 | A1->Y | fall | fast_1p65V_m40C | 0.5728 | 0.5903 | -2.96% |
| sg13g2_a21oi_2 | A1->Y | fall | slow_1p08V_125C | 1.4296 | 1.4594 | -2.04% |
| sg13g2_a21oi_2 | A1->Y | fall | slow_1p35V_125C | 0.9981 | 1.0055 | -0.74% |
| sg13g2_a21oi_2 | A1->Y | fall | typ_1p50V_25C | 0.7206 | 0.7316 | -1.50% |
| sg13g2_a21oi_2 | A2->Y | rise | fast_1p32V_m40C | 0.6854 | 0.6791 | +0.92% |
| sg13g2_a21oi_2 | A2->Y | rise | fast_1p65V_m40C | 0.4956 | 0.5006 | -1.01% |
| sg13g2_a21oi_2 | A2->Y | rise | slow_1p08V_125C | 1.4641 | 1.4757 | -0.79% |
| sg13g2_a21oi_2 | A2->Y | rise | slow_1p35V_125C | 0.9976 | 1.0022 | -0.45% |
| sg13g2_a21oi_2 | A2->Y | rise | typ_1p50V_25C | 0.7074 | 0.7077 | -0.04% |
| sg13g2_a21oi_2 | A2->Y | fall | fast_1p32V_m40C | 0.7380 | 0.7429 | -0.66% |
| sg13g2_a21oi_2 | A2->Y | fall | fast_1p65V_m40C | 0.5256 | 0.5391 | -2.51% |
| sg13g2_a21oi_2 | A2->Y | fall | slow_1p08V_125C | 1.4701 | 1.4857 | -1.05% |
| sg13g2_a21oi_2 | A2->Y | fall | slow_1p35V_125C | 0.9948 | 1.0010 | -0.61% |
| sg13g2_a21oi_2 | A2->Y | fall | typ_1p50V_25C | 0.6909 | 0.7043 | -1.90% |
| sg13g2_a21oi_2 | B1->Y | rise | fast_1p32V_m40C | 0.7129 | 0.7010 | +1.70% |
| sg13g2_a21oi_2 | B1->Y | rise | fast_1p65V_m40C | 0.5460 | 0.5482 | -0.40% |
| sg13g2_a21oi_2 | B1->Y | rise | slow_1p08V_125C | 1.4256 | 1.4503 | -1.70% |
| sg13g2_a21oi_2 | B1->Y | rise | slow_1p35V_125C | 1.0059 | 1.0118 | -0.59% |
| sg13g2_a21oi_2 | B1->Y | rise | typ_1p50V_25C | 0.7419 | 0.7382 | +0.50% |
| sg13g2_a21oi_2 | B1->Y | fall | fast_1p32V_m40C | 0.7691 | 0.7979 | -3.62% |
| sg13g2_a21oi_2 | B1->Y | fall | fast_1p65V_m40C | 0.5648 | 0.6066 | -6.90% |
| sg13g2_a21oi_2 | B1->Y | fall | slow_1p08V_125C | 1.3637 | 1.3477 | +1.18% |
| sg13g2_a21oi_2 | B1->Y | fall | slow_1p35V_125C | 1.0087 | 1.0189 | -1.00% |
| sg13g2_a21oi_2 | B1->Y | fall | typ_1p50V_25C | 0.7337 | 0.7758 | -5.43% |
| sg13g2_o21ai_1 | A1->Y | rise | fast_1p32V_m40C | 0.6931 | 0.6841 | +1.32% |
| sg13g2_o21ai_1 | A1->Y | rise | fast_1p65V_m40C | 0.5087 | 0.5073 | +0.26% |
| sg13g2_o21ai_1 | A1->Y | rise | slow_1p08V_125C | 1.4495 | 1.4625 | -0.89% |
| sg13g2_o21ai_1 | A1->Y | rise | slow_1p35V_125C | 0.9937 | 0.9982 | -0.45% |
| sg13g2_o21ai_1 | A1->Y | rise | typ_1p50V_25C | 0.7116 | 0.7092 | +0.33% |
| sg13g2_o21ai_1 | A1->Y | fall | fast_1p32V_m40C | 0.7292 | 0.7322 | -0.41% |
| sg13g2_o21ai_1 | A1->Y | fall | fast_1p65V_m40C | 0.5278 | 0.5378 | -1.86% |
| sg13g2_o21ai_1 | A1->Y | fall | slow_1p08V_125C | 1.4931 | 1.5122 | -1.26% |
| sg13g2_o21ai_1 | A1->Y | fall | slow_1p35V_125C | 1.0304 | 1.0372 | -0.66% |
| sg13g2_o21ai_1 | A1->Y | fall | typ_1p50V_25C | 0.7043 | 0.7153 | -1.53% |
| sg13g2_o21ai_1 | A2->Y | rise | fast_1p32V_m40C | 0.7189 | 0.7032 | +2.24% |
| sg13g2_o21ai_1 | A2->Y | rise | fast_1p65V_m40C | 0.5539 | 0.5460 | +1.44% |
| sg13g2_o21ai_1 | A2->Y | rise | slow_1p08V_125C | 1.4166 | 1.4406 | -1.66% |
| sg13g2_o21ai_1 | A2->Y | rise | slow_1p35V_125C | 1.0002 | 1.0060 | -0.58% |
| sg13g2_o21ai_1 | A2->Y | rise | typ_1p50V_25C | 0.7416 | 0.7343 | +0.99% |
| sg13g2_o21ai_1 | A2->Y | fall | fast_1p32V_m40C | 0.7283 | 0.7328 | -0.62% |
| sg13g2_o21ai_1 | A2->Y | fall | fast_1p65V_m40C | 0.5259 | 0.5370 | -2.07% |
| sg13g2_o21ai_1 | A2->Y | fall | slow_1p08V_125C | 1.4922 | 1.5089 | -1.10% |
| sg13g2_o21ai_1 | A2->Y | fall | slow_1p35V_125C | 1.0297 | 1.0356 | -0.57% |
| sg13g2_o21ai_1 | A2->Y | fall | typ_1p50V_25C | 0.7036 | 0.7156 | -1.68% |
| sg13g2_o21ai_1 | B1->Y | rise | fast_1p32V_m40C | 0.7536 | 0.7621 | -1.12% |
| sg13g2_o21ai_1 | B1->Y | rise | fast_1p65V_m40C | 0.5772 | 0.6107 | -5.49% |
| sg13g2_o21ai_1 | B1->Y | rise | slow_1p08V_125C | 1.3329 | 1.3447 | -0.88% |
| sg13g2_o21ai_1 | B1->Y | rise | slow_1p35V_125C | 0.9896 | 1.0004 | -1.09% |
| sg13g2_o21ai_1 | B1->Y | rise | typ_1p50V_25C | 0.7607 | 0.7793 | -2.39% |
| sg13g2_o21ai_1 | B1->Y | fall | fast_1p32V_m40C | 0.7577 | 0.7586 | -0.11% |
| sg13g2_o21ai_1 | B1->Y | fall | fast_1p65V_m40C | 0.5782 | 0.5946 | -2.75% |
| sg13g2_o21ai_1 | B1->Y | fall | slow_1p08V_125C | 1.4461 | 1.4812 | -2.37% |
| sg13g2_o21ai_1 | B1->Y | fall | slow_1p35V_125C | 1.0307 | 1.0407 | -0.96% |
| sg13g2_o21ai_1 | B1->Y | fall | typ_1p50V_25C | 0.7349 | 0.7450 | -1.36% |
| sg13g2_a22oi_1 | A1->Y | rise | fast_1p32V_m40C | 0.6837 | 0.6758 | +1.18% |
| sg13g2_a22oi_1 | A1->Y | rise | fast_1p65V_m40C | 0.4925 | 0.4962 | -0.75% |
| sg13g2_a22oi_1 | A1->Y | rise | slow_1p08V_125C | 1.4672 | 1.4819 | -0.99% |
| sg13g2_a22oi_1 | A1->Y | rise | slow_1p35V_125C | 0.9975 | 1.0042 | -0.67% |
| sg13g2_a22oi_1 | A1->Y | rise | typ_1p50V_25C | 0.7051 | 0.7054 | -0.05% |
| sg13g2_a22oi_1 | A1->Y | fall | fast_1p32V_m40C | 0.7646 | 0.7630 | +0.21% |
| sg13g2_a22oi_1 | A1->Y | fall | fast_1p65V_m40C | 0.5720 | 0.5881 | -2.74% |
| sg13g2_a22oi_1 | A1->Y | fall | slow_1p08V_125C | 1.4332 | 1.4685 | -2.40% |
| sg13g2_a22oi_1 | A1->Y | fall | slow_1p35V_125C | 0.9995 | 1.0089 | -0.93% |
| sg13g2_a22oi_1 | A1->Y | fall | typ_1p50V_25C | 0.7199 | 0.7297 | -1.35% |
| sg13g2_a22oi_1 | A2->Y | rise | fast_1p32V_m40C | 0.6834 | 0.6752 | +1.22% |
| sg13g2_a22oi_1 | A2->Y | rise | fast_1p65V_m40C | 0.4931 | 0.4962 | -0.62% |
| sg13g2_a22oi_1 | A2->Y | rise | slow_1p08V_125C | 1.4672 | 1.4825 | -1.03% |
| sg13g2_a22oi_1 | A2->Y | rise | slow_1p35V_125C | 0.9979 | 1.0052 | -0.73% |
| sg13g2_a22oi_1 | A2->Y | rise | typ_1p50V_25C | 0.7055 | 0.7057 | -0.03% |
| sg13g2_a22oi_1 | A2->Y | fall | fast_1p32V_m40C | 0.7377 | 0.7402 | -0.33% |
| sg13g2_a22oi_1 | A2->Y | fall | fast_1p65V_m40C | 0.5254 | 0.5383 | -2.39% |
| sg13g2_a22oi_1 | A2->Y | fall | slow_1p08V_125C | 1.4736 | 1.4943 | -1.39% |
| sg13g2_a22oi_1 | A2->Y | fall | slow_1p35V_125C | 0.9968 | 1.0048 | -0.79% |
| sg13g2_a22oi_1 | A2->Y | fall | typ_1p50V_25C | 0.6912 | 0.7031 | -1.69% |
| sg13g2_a22oi_1 | B1->Y | rise | fast_1p32V_m40C | 0.7115 | 0.6973 | +2.04% |
| sg13g2_a22oi_1 | B1->Y | rise | fast_1p65V_m40C | 0.5434 | 0.5416 | +0.32% |
| sg13g2_a22oi_1 | B1->Y | rise | slow_1p08V_125C | 1.4287 | 1.4564 | -1.91% |
| sg13g2_a22oi_1 | B1->Y | rise | slow_1p35V_125C | 1.0067 | 1.0136 | -0.68% |
| sg13g2_a22oi_1 | B1->Y | rise | typ_1p50V_25C | 0.7406 | 0.7352 | +0.73% |
| sg13g2_a22oi_1 | B1->Y | fall | fast_1p32V_m40C | 0.7390 | 0.7432 | -0.57% |
| sg13g2_a22oi_1 | B1->Y | fall | fast_1p65V_m40C | 0.5277 | 0.5415 | -2.54% |
| sg13g2_a22oi_1 | B1->Y | fall | slow_1p08V_125C | 1.4694 | 1.4865 | -1.15% |
| sg13g2_a22oi_1 | B1->Y | fall | slow_1p35V_125C | 0.9972 | 1.0042 | -0.69% |
| sg13g2_a22oi_1 | B1->Y | fall | typ_1p50V_25C | 0.6935 | 0.7067 | -1.87% |
| sg13g2_a22oi_1 | B2->Y | rise | fast_1p32V_m40C | 0.7109 | 0.6982 | +1.82% |
| sg13g2_a22oi_1 | B2->Y | rise | fast_1p65V_m40C | 0.5342 | 0.5426 | -1.54% |
| sg13g2_a22oi_1 | B2->Y | rise | slow_1p08V_125C | 1.4290 | 1.4553 | -1.81% |
| sg13g2_a22oi_1 | B2->Y | rise | slow_1p35V_125C | 1.0064 | 1.0128 | -0.63% |
| sg13g2_a22oi_1 | B2->Y | rise | typ_1p50V_25C | 0.7399 | 0.7356 | +0.59% |
| sg13g2_a22oi_1 | B2->Y | fall | fast_1p32V_m40C | 0.7665 | 0.7670 | -0.06% |
| sg13g2_a22oi_1 | B2->Y | fall | fast_1p65V_m40C | 0.5746 | 0.5933 | -3.14% |
| sg13g2_a22oi_1 | B2->Y | fall | slow_1p08V_125C | 1.4279 | 1.4596 | -2.17% |
| sg13g2_a22oi_1 | B2->Y | fall | slow_1p35V_125C | 1.0005 | 1.0086 | -0.80% |
| sg13g2_a22oi_1 | B2->Y | fall | typ_1p50V_25C | 0.7231 | 0.7344 | -1.54% |
| sg13g2_a221oi_1 | A1->Y | rise | fast_1p32V_m40C | 0.6533 | 0.6456 | +1.19% |
| sg13g2_a221oi_1 | A1->Y | rise | fast_1p65V_m40C | 0.4612 | 0.4559 | +1.17% |
| sg13g2_a221oi_1 | A1->Y | rise | slow_1p08V_125C | 1.5183 | 1.5248 | -0.43% |
| sg13g2_a221oi_1 | A1->Y | rise | slow_1p35V_125C | 1.0020 | 1.0057 | -0.37% |
| sg13g2_a221oi_1 | A1->Y | rise | typ_1p50V_25C | 0.6850 | 0.6822 | +0.41% |
| sg13g2_a221oi_1 | A1->Y | fall | fast_1p32V_m40C | 0.7656 | 0.7618 | +0.50% |
| sg13g2_a221oi_1 | A1->Y | fall | fast_1p65V_m40C | 0.5734 | 0.5866 | -2.25% |
| sg13g2_a221oi_1 | A1->Y | fall | slow_1p08V_125C | 1.4357 | 1.4724 | -2.49% |
| sg13g2_a221oi_1 | A1->Y | fall | slow_1p35V_125C | 1.0014 | 1.0106 | -0.91% |
| sg13g2_a221oi_1 | A1->Y | fall | typ_1p50V_25C | 0.7216 | 0.7282 | -0.91% |
| sg13g2_a221oi_1 | A2->Y | rise | fast_1p32V_m40C | 0.6532 | 0.6456 | +1.18% |
| sg13g2_a221oi_1 | A2->Y | rise | fast_1p65V_m40C | 0.4613 | 0.4562 | +1.11% |
| sg13g2_a221oi_1 | A2->Y | rise | slow_1p08V_125C | 1.5182 | 1.5247 | -0.42% |
| sg13g2_a221oi_1 | A2->Y | rise | slow_1p35V_125C | 1.0027 | 1.0065 | -0.38% |
| sg13g2_a221oi_1 | A2->Y | rise | typ_1p50V_25C | 0.6854 | 0.6828 | +0.39% |
| sg13g2_a221oi_1 | A2->Y | fall | fast_1p32V_m40C | 0.7386 | 0.7396 | -0.13% |
| sg13g2_a221oi_1 | A2->Y | fall | fast_1p65V_m40C | 0.5268 | 0.5380 | -2.08% |
| sg13g2_a221oi_1 | A2->Y | fall | slow_1p08V_125C | 1.4755 | 1.4975 | -1.47% |
| sg13g2_a221oi_1 | A2->Y | fall | slow_1p35V_125C | 0.9989 | 1.0068 | -0.78% |
| sg13g2_a221oi_1 | A2->Y | fall | typ_1p50V_25C | 0.6925 | 0.7024 | -1.41% |
| sg13g2_a221oi_1 | B1->Y | rise | fast_1p32V_m40C | 0.6700 | 0.6591 | +1.67% |
| sg13g2_a221oi_1 | B1->Y | rise | fast_1p65V_m40C | 0.4907 | 0.4832 | +1.54% |
| sg13g2_a221oi_1 | B1->Y | rise | slow_1p08V_125C | 1.4982 | 1.5118 | -0.90% |
| sg13g2_a221oi_1 | B1->Y | rise | slow_1p35V_125C | 1.0055 | 1.0095 | -0.40% |
| sg13g2_a221oi_1 | B1->Y | rise | typ_1p50V_25C | 0.7035 | 0.6987 | +0.69% |
| sg13g2_a221oi_1 | B1->Y | fall | fast_1p32V_m40C | 0.7667 | 0.7649 | +0.24% |
| sg13g2_a221oi_1 | B1->Y | fall | fast_1p65V_m40C | 0.5692 | 0.5902 | -3.57% |
| sg13g2_a221oi_1 | B1->Y | fall | slow_1p08V_125C | 1.4318 | 1.4648 | -2.25% |
| sg13g2_a221oi_1 | B1->Y | fall | slow_1p35V_125C | 1.0046 | 1.0104 | -0.57% |
| sg13g2_a221oi_1 | B1->Y | fall | typ_1p50V_25C | 0.7237 | 0.7324 | -1.18% |
| sg13g2_a221oi_1 | B2->Y | rise | fast_1p32V_m40C | 0.6697 | 0.6588 | +1.67% |
| sg13g2_a221oi_1 | B2->Y | rise | fast_1p65V_m40C | 0.4907 | 0.4830 | +1.59% |
| sg13g2_a221oi_1 | B2->Y | rise | slow_1p08V_125C | 1.4987 | 1.5120 | -0.88% |
| sg13g2_a221oi_1 | B2->Y | rise | slow_1p35V_125C | 1.0060 | 1.0103 | -0.43% |
| sg13g2_a221oi_1 | B2->Y | rise | typ_1p50V_25C | 0.7037 | 0.6989 | +0.68% |
| sg13g2_a221oi_1 | B2->Y | fall | fast_1p32V_m40C | 0.7391 | 0.7420 | -0.40% |
| sg13g2_a221oi_1 | B2->Y | fall | fast_1p65V_m40C | 0.5229 | 0.5401 | -3.19% |
| sg13g2_a221oi_1 | B2->Y | fall | slow_1p08V_125C | 1.4715 | 1.4909 | -1.31% |
| sg13g2_a221oi_1 | B2->Y | fall | slow_1p35V_125C | 0.9995 | 1.0064 | -0.68% |
| sg13g2_a221oi_1 | B2->Y | fall | typ_1p50V_25C | 0.6941 | 0.7058 | -1.66% |
| sg13g2_a221oi_1 | C1->Y | rise | fast_1p32V_m40C | 0.6991 | 0.6714 | +4.13% |
| sg13g2_a221oi_1 | C1->Y | rise | fast_1p65V_m40C | 0.5275 | 0.5107 | +3.30% |
| sg13g2_a221oi_1 | C1->Y | rise | slow_1p08V_125C | 1.4564 | 1.4992 | -2.86% |
| sg13g2_a221oi_1 | C1->Y | rise | slow_1p35V_125C | 1.0085 | 1.0160 | -0.74% |
| sg13g2_a221oi_1 | C1->Y | rise | typ_1p50V_25C | 0.7329 | 0.7165 | +2.29% |
| sg13g2_a221oi_1 | C1->Y | fall | fast_1p32V_m40C | 0.7687 | 0.7982 | -3.70% |
| sg13g2_a221oi_1 | C1->Y | fall | fast_1p65V_m40C | 0.5637 | 0.6099 | -7.59% |
| sg13g2_a221oi_1 | C1->Y | fall | slow_1p08V_125C | 1.3646 | 1.3522 | +0.92% |
| sg13g2_a221oi_1 | C1->Y | fall | slow_1p35V_125C | 1.0095 | 1.0226 | -1.28% |
| sg13g2_a221oi_1 | C1->Y | fall | typ_1p50V_25C | 0.7338 | 0.7784 | -5.72% |

## 4. Temperature-inversion supply

The slope d(125 C) - d(-40 C) of each arc and edge is taken at the typical process at 18 supplies from 1.65 V down to 0.8 V in 17 equal steps, from this project's own decks (templates/sens.sp, one a cell and temperature). The inversion supply is where the slope changes sign, by linear interpolation between the two supplies around it. A negative slope means the arc is faster hot.

| cell | arc | edge | slope_at_top_ps | slope_at_bottom_ps | inversion_supply_V |
|---|---|---|---:|---:|---:|
| sg13g2_a21o_1 | A1->X | rise | +27.35 | -190.58 | 1.175 |
| sg13g2_a21o_1 | A1->X | fall | +24.78 | -232.22 | 1.266 |
| sg13g2_a21o_1 | A2->X | rise | +22.97 | -200.78 | 1.233 |
| sg13g2_a21o_1 | A2->X | fall | +26.70 | -233.21 | 1.250 |
| sg13g2_a21o_1 | B1->X | rise | +17.40 | -164.04 | 1.249 |
| sg13g2_a21o_1 | B1->X | fall | +32.11 | -217.25 | 1.170 |
| sg13g2_a21o_2 | A1->X | rise | +25.85 | -201.09 | 1.184 |
| sg13g2_a21o_2 | A1->X | fall | +26.65 | -256.97 | 1.254 |
| sg13g2_a21o_2 | A2->X | rise | +21.67 | -210.66 | 1.237 |
| sg13g2_a21o_2 | A2->X | fall | +28.66 | -258.17 | 1.236 |
| sg13g2_a21o_2 | B1->X | rise | +16.26 | -166.43 | 1.264 |
| sg13g2_a21o_2 | B1->X | fall | +33.23 | -242.35 | 1.163 |
| sg13g2_a21oi_2 | A1->Y | rise | +24.18 | -311.09 | 1.213 |
| sg13g2_a21oi_2 | A1->Y | fall | +26.25 | -313.11 | 1.128 |
| sg13g2_a21oi_2 | A2->Y | rise | +24.94 | -313.31 | 1.209 |
| sg13g2_a21oi_2 | A2->Y | fall | +24.44 | -320.08 | 1.150 |
| sg13g2_a21oi_2 | B1->Y | rise | +28.73 | -300.01 | 1.162 |
| sg13g2_a21oi_2 | B1->Y | fall | +12.37 | -150.36 | 1.233 |
| sg13g2_o21ai_1 | A1->Y | rise | +43.46 | -283.47 | 1.075 |
| sg13g2_o21ai_1 | A1->Y | fall | +34.52 | -204.54 | 1.022 |
| sg13g2_o21ai_1 | A2->Y | rise | +45.08 | -273.52 | 1.054 |
| sg13g2_o21ai_1 | A2->Y | fall | +33.22 | -203.40 | 1.027 |
| sg13g2_o21ai_1 | B1->Y | rise | +20.65 | -117.16 | 1.069 |
| sg13g2_o21ai_1 | B1->Y | fall | +37.01 | -195.92 | 1.005 |
| sg13g2_a22oi_1 | A1->Y | rise | +26.54 | -321.72 | 1.197 |
| sg13g2_a22oi_1 | A1->Y | fall | +28.92 | -322.91 | 1.117 |
| sg13g2_a22oi_1 | A2->Y | rise | +27.39 | -324.10 | 1.193 |
| sg13g2_a22oi_1 | A2->Y | fall | +26.96 | -330.48 | 1.138 |
| sg13g2_a22oi_1 | B1->Y | rise | +29.73 | -308.31 | 1.153 |
| sg13g2_a22oi_1 | B1->Y | fall | +25.68 | -321.68 | 1.141 |
| sg13g2_a22oi_1 | B2->Y | rise | +28.85 | -305.91 | 1.156 |
| sg13g2_a22oi_1 | B2->Y | fall | +27.38 | -314.06 | 1.119 |
| sg13g2_a221oi_1 | A1->Y | rise | +43.91 | -520.80 | 1.181 |
| sg13g2_a221oi_1 | A1->Y | fall | +30.28 | -325.17 | 1.109 |
| sg13g2_a221oi_1 | A2->Y | rise | +45.05 | -525.51 | 1.178 |
| sg13g2_a221oi_1 | A2->Y | fall | +28.28 | -332.70 | 1.129 |
| sg13g2_a221oi_1 | B1->Y | rise | +44.50 | -510.34 | 1.171 |
| sg13g2_a221oi_1 | B1->Y | fall | +28.39 | -318.00 | 1.111 |
| sg13g2_a221oi_1 | B2->Y | rise | +45.64 | -515.06 | 1.169 |
| sg13g2_a221oi_1 | B2->Y | fall | +26.56 | -325.60 | 1.132 |
| sg13g2_a221oi_1 | C1->Y | rise | +48.84 | -493.04 | 1.145 |
| sg13g2_a221oi_1 | C1->Y | fall | +13.62 | -152.49 | 1.208 |

## 5. Kit tables against ngspice

Each histogram holds, at one shipped corner, the kit's cell_rise and cell_fall in its group without `when` against ngspice's greatest over side states, at every index point of the kit's tables of the cells' arcs, as (kit - ngspice) / ngspice. It is a finding, not a gate: signoff's reference check judges the written libraries.

```
fast_1p32V_m40C: 2058 entries, median +1.66%
   < -25%      9 #
 -25..-20%     11 #
 -20..-15%     23 #
 -15..-10%     22 #
 -10.. -5%     76 ###
  -5.. +0%    413 #############
  +0.. +5%   1127 #################################
  +5..+10%    324 ##########
 +10..+15%     50 ##
 +15..+20%      2 #
 +20..+25%      0 
  >= +25%      1 #
```

```
fast_1p65V_m40C: 2058 entries, median +1.33%
   < -25%     22 #
 -25..-20%     18 #
 -20..-15%     22 #
 -15..-10%     31 #
 -10.. -5%     78 ###
  -5.. +0%    456 ##############
  +0.. +5%   1153 ##################################
  +5..+10%    248 ########
 +10..+15%     24 #
 +15..+20%      0 
 +20..+25%      0 
  >= +25%      6 #
```

```
slow_1p08V_125C: 2058 entries, median +1.56%
   < -25%      5 #
 -25..-20%      8 #
 -20..-15%     27 #
 -15..-10%     26 #
 -10.. -5%     55 ##
  -5.. +0%    364 ###########
  +0.. +5%   1174 ###################################
  +5..+10%    334 ##########
 +10..+15%     62 ##
 +15..+20%      3 #
 +20..+25%      0 
  >= +25%      0 
```

```
slow_1p35V_125C: 2058 entries, median +1.32%
   < -25%      7 #
 -25..-20%      7 #
 -20..-15%     36 ##
 -15..-10%     20 #
 -10.. -5%     61 ##
  -5.. +0%    439 #############
  +0.. +5%   1175 ###################################
  +5..+10%    281 #########
 +10..+15%     30 #
 +15..+20%      2 #
 +20..+25%      0 
  >= +25%      0 
```

```
typ_1p20V_25C: 2058 entries, median +1.84%
   < -25%      7 #
 -25..-20%     10 #
 -20..-15%     26 #
 -15..-10%     23 #
 -10.. -5%     62 ##
  -5.. +0%    337 ##########
  +0.. +5%   1193 ###################################
  +5..+10%    336 ##########
 +10..+15%     61 ##
 +15..+20%      3 #
 +20..+25%      0 
  >= +25%      0 
```

```
typ_1p50V_25C: 2058 entries, median +1.19%
   < -25%     11 #
 -25..-20%     13 #
 -20..-15%     27 #
 -15..-10%     24 #
 -10.. -5%     89 ###
  -5.. +0%    488 ###############
  +0.. +5%   1126 #################################
  +5..+10%    252 ########
 +10..+15%     24 #
 +15..+20%      1 #
 +20..+25%      0 
  >= +25%      3 #
```

## 6. Extrapolation

No corner of this report lies beyond the models' range (-40 to 125 C, and LV supplies up to 1.65 V, SG13G2 Process Specification, sections 1.2 and 2.1).
