# Kit against ngspice: supply and temperature scaling

Made by `alvos compare -lib ihp-sg13g2 -cells sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_16 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2 -inversion all -jobs 4 -report reports/compare-family.md` at 2026-12-24 17:39 UTC, inversion decks 44 run and 0 found in the cache. Cells: sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_inv_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_16, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_nand2b_1, sg13g2_nand2b_2, sg13g2_nand3_1, sg13g2_nand3b_1, sg13g2_nand4_1, sg13g2_nor2_2, sg13g2_nor2b_1, sg13g2_nor2b_2, sg13g2_nor3_2, sg13g2_nor4_1, sg13g2_nor4_2. Each figure is taken at the kit's middle index values of its arc (the fourth of seven of index_1 and index_2 in the typical corner's file, the same at every corner). The kit's value is a lookup in its group without `when`; ngspice's is the greatest over the arc's side states in this project's records under build/sweep, as write-lib's default table holds it. A quotient is positive when the delay grows as the supply drops.

## 1. Findings

An arc and edge is named where the kit's two-supply quotient and ngspice's differ in sign, or in size by more than 25% of ngspice's (the kit-median bar of the specification), worst first.

1. sg13g2_nor4_2 B->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3151 ps/mV, ngspice +0.2335 ps/mV; the kit's is 35% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
2. sg13g2_nor4_2 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3160 ps/mV, ngspice +0.2343 ps/mV; the kit's is 35% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
3. sg13g2_nor3_2 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3124 ps/mV, ngspice +0.2321 ps/mV; the kit's is 35% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
4. sg13g2_nor4_2 C->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3125 ps/mV, ngspice +0.2321 ps/mV; the kit's is 35% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
5. sg13g2_nor2b_2 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3093 ps/mV, ngspice +0.2300 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
6. sg13g2_nor2_2 A->Y fall, slow 125 C, 1.08 to 1.35 V: the kit says +0.3457 ps/mV, ngspice +0.2576 ps/mV; the kit's is 34% larger (records build/sweep/slow_1p08V_125C and build/sweep/slow_1p35V_125C, the compare run of 2026-12-24 17:39 UTC).
7. sg13g2_nor3_2 B->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3099 ps/mV, ngspice +0.2309 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
8. sg13g2_inv_8 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3022 ps/mV, ngspice +0.2252 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
9. sg13g2_inv_16 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3020 ps/mV, ngspice +0.2251 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
10. sg13g2_inv_4 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3022 ps/mV, ngspice +0.2253 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
11. sg13g2_nor4_2 D->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3081 ps/mV, ngspice +0.2301 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
12. sg13g2_nor4_1 D->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3102 ps/mV, ngspice +0.2317 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
13. sg13g2_nor4_1 B->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3152 ps/mV, ngspice +0.2358 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
14. sg13g2_nor3_2 C->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3060 ps/mV, ngspice +0.2290 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
15. sg13g2_nor4_1 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3163 ps/mV, ngspice +0.2367 ps/mV; the kit's is 34% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
16. sg13g2_nor2b_1 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3053 ps/mV, ngspice +0.2288 ps/mV; the kit's is 33% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
17. sg13g2_inv_2 A->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3010 ps/mV, ngspice +0.2256 ps/mV; the kit's is 33% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
18. sg13g2_nor4_1 C->Y fall, typical 25 C, 1.2 to 1.5 V: the kit says +0.3121 ps/mV, ngspice +0.2341 ps/mV; the kit's is 33% larger (records build/sweep/typ_1p20V_25C and build/sweep/typ_1p50V_25C, the compare run of 2026-12-24 17:39 UTC).
19. sg13g2_nor2_2 B->Y fall, slow 125 C, 1.08 to 1.35 V: the kit says +0.3412 ps/mV, ngspice +0.2561 ps/mV; the kit's is 33% larger (records build/sweep/slow_1p08V_125C and build/sweep/slow_1p35V_125C, the compare run of 2026-12-24 17:39 UTC).

## 2. Supply scaling

The table gives each arc's two-supply quotient at each shipped process and temperature with two supplies.

| cell | arc | edge | supplies | kit_ps/mV | ngspice_ps/mV | kit/ngspice | finding |
|---|---|---|---|---:|---:|---:|---:|
| sg13g2_inv_2 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2014 | +0.1679 | 1.199 | - |
| sg13g2_inv_2 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2041 | +0.1740 | 1.173 | - |
| sg13g2_inv_4 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2016 | +0.1677 | 1.202 | - |
| sg13g2_inv_4 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2042 | +0.1738 | 1.175 | - |
| sg13g2_inv_8 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2013 | +0.1676 | 1.201 | - |
| sg13g2_inv_8 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2043 | +0.1737 | 1.176 | - |
| sg13g2_inv_16 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2014 | +0.1676 | 1.201 | - |
| sg13g2_inv_16 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2034 | +0.1737 | 1.171 | - |
| sg13g2_buf_2 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2044 | +0.1987 | 1.029 | - |
| sg13g2_buf_2 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1823 | +0.1699 | 1.073 | - |
| sg13g2_buf_4 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2186 | +0.2064 | 1.059 | - |
| sg13g2_buf_4 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1990 | +0.1835 | 1.085 | - |
| sg13g2_buf_16 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2070 | +0.1962 | 1.055 | - |
| sg13g2_buf_16 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1870 | +0.1671 | 1.119 | - |
| sg13g2_dlygate4sd1_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2409 | +0.2388 | 1.009 | - |
| sg13g2_dlygate4sd1_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2142 | +0.2003 | 1.069 | - |
| sg13g2_dlygate4sd2_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2675 | +0.2627 | 1.019 | - |
| sg13g2_dlygate4sd2_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2528 | +0.2372 | 1.066 | - |
| sg13g2_dlygate4sd3_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.3534 | +0.3467 | 1.019 | - |
| sg13g2_dlygate4sd3_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.3413 | +0.3192 | 1.069 | - |
| sg13g2_nand2b_1 | A_N->Y | rise | fast -40 C, 1.32-1.65 V | +0.1852 | +0.1880 | 0.985 | - |
| sg13g2_nand2b_1 | A_N->Y | fall | fast -40 C, 1.32-1.65 V | +0.2478 | +0.2423 | 1.023 | - |
| sg13g2_nand2b_1 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.2069 | +0.1726 | 1.199 | - |
| sg13g2_nand2b_1 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2829 | +0.2537 | 1.115 | - |
| sg13g2_nand2b_2 | A_N->Y | rise | fast -40 C, 1.32-1.65 V | +0.2139 | +0.2080 | 1.028 | - |
| sg13g2_nand2b_2 | A_N->Y | fall | fast -40 C, 1.32-1.65 V | +0.2915 | +0.2769 | 1.053 | - |
| sg13g2_nand2b_2 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.2065 | +0.1724 | 1.198 | - |
| sg13g2_nand2b_2 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2694 | +0.2210 | 1.219 | - |
| sg13g2_nand3_1 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2097 | +0.1755 | 1.194 | - |
| sg13g2_nand3_1 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.3318 | +0.2975 | 1.115 | - |
| sg13g2_nand3_1 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.2105 | +0.1757 | 1.198 | - |
| sg13g2_nand3_1 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.3525 | +0.3273 | 1.077 | - |
| sg13g2_nand3_1 | C->Y | rise | fast -40 C, 1.32-1.65 V | +0.2116 | +0.1755 | 1.206 | - |
| sg13g2_nand3_1 | C->Y | fall | fast -40 C, 1.32-1.65 V | +0.3690 | +0.3524 | 1.047 | - |
| sg13g2_nand3b_1 | A_N->Y | rise | fast -40 C, 1.32-1.65 V | +0.1857 | +0.1892 | 0.981 | - |
| sg13g2_nand3b_1 | A_N->Y | fall | fast -40 C, 1.32-1.65 V | +0.3381 | +0.3329 | 1.015 | - |
| sg13g2_nand3b_1 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.2106 | +0.1757 | 1.199 | - |
| sg13g2_nand3b_1 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.3547 | +0.3286 | 1.079 | - |
| sg13g2_nand3b_1 | C->Y | rise | fast -40 C, 1.32-1.65 V | +0.2116 | +0.1755 | 1.206 | - |
| sg13g2_nand3b_1 | C->Y | fall | fast -40 C, 1.32-1.65 V | +0.3710 | +0.3537 | 1.049 | - |
| sg13g2_nand4_1 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2114 | +0.1776 | 1.19 | - |
| sg13g2_nand4_1 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.4042 | +0.3856 | 1.048 | - |
| sg13g2_nand4_1 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.2131 | +0.1780 | 1.198 | - |
| sg13g2_nand4_1 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.4317 | +0.4162 | 1.037 | - |
| sg13g2_nand4_1 | C->Y | rise | fast -40 C, 1.32-1.65 V | +0.2139 | +0.1779 | 1.202 | - |
| sg13g2_nand4_1 | C->Y | fall | fast -40 C, 1.32-1.65 V | +0.4500 | +0.4412 | 1.02 | - |
| sg13g2_nand4_1 | D->Y | rise | fast -40 C, 1.32-1.65 V | +0.2144 | +0.1775 | 1.208 | - |
| sg13g2_nand4_1 | D->Y | fall | fast -40 C, 1.32-1.65 V | +0.4680 | +0.4652 | 1.006 | - |
| sg13g2_nor2_2 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2014 | +0.1855 | 1.086 | - |
| sg13g2_nor2_2 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.1656 | +0.1546 | 1.071 | - |
| sg13g2_nor2_2 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.1849 | +0.1607 | 1.15 | - |
| sg13g2_nor2_2 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.1645 | +0.1548 | 1.063 | - |
| sg13g2_nor2b_1 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2794 | +0.2393 | 1.167 | - |
| sg13g2_nor2b_1 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2083 | +0.1780 | 1.17 | - |
| sg13g2_nor2b_1 | B_N->Y | rise | fast -40 C, 1.32-1.65 V | +0.3073 | +0.3096 | 0.993 | - |
| sg13g2_nor2b_1 | B_N->Y | fall | fast -40 C, 1.32-1.65 V | +0.1650 | +0.1577 | 1.046 | - |
| sg13g2_nor2b_2 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.2793 | +0.2373 | 1.177 | - |
| sg13g2_nor2b_2 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2114 | +0.1782 | 1.187 | - |
| sg13g2_nor2b_2 | B_N->Y | rise | fast -40 C, 1.32-1.65 V | +0.3238 | +0.3186 | 1.016 | - |
| sg13g2_nor2b_2 | B_N->Y | fall | fast -40 C, 1.32-1.65 V | +0.1882 | +0.1745 | 1.079 | - |
| sg13g2_nor3_2 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.4211 | +0.4011 | 1.05 | - |
| sg13g2_nor3_2 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2139 | +0.1796 | 1.191 | - |
| sg13g2_nor3_2 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.4018 | +0.3750 | 1.072 | - |
| sg13g2_nor3_2 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2132 | +0.1798 | 1.185 | - |
| sg13g2_nor3_2 | C->Y | rise | fast -40 C, 1.32-1.65 V | +0.3686 | +0.3411 | 1.081 | - |
| sg13g2_nor3_2 | C->Y | fall | fast -40 C, 1.32-1.65 V | +0.2111 | +0.1796 | 1.175 | - |
| sg13g2_nor4_1 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.5520 | +0.5556 | 0.994 | - |
| sg13g2_nor4_1 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2174 | +0.1818 | 1.196 | - |
| sg13g2_nor4_1 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.5328 | +0.5293 | 1.007 | - |
| sg13g2_nor4_1 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2162 | +0.1821 | 1.188 | - |
| sg13g2_nor4_1 | C->Y | rise | fast -40 C, 1.32-1.65 V | +0.5071 | +0.4969 | 1.021 | - |
| sg13g2_nor4_1 | C->Y | fall | fast -40 C, 1.32-1.65 V | +0.2156 | +0.1821 | 1.184 | - |
| sg13g2_nor4_1 | D->Y | rise | fast -40 C, 1.32-1.65 V | +0.4687 | +0.4564 | 1.027 | - |
| sg13g2_nor4_1 | D->Y | fall | fast -40 C, 1.32-1.65 V | +0.2131 | +0.1817 | 1.173 | - |
| sg13g2_nor4_2 | A->Y | rise | fast -40 C, 1.32-1.65 V | +0.5556 | +0.5413 | 1.026 | - |
| sg13g2_nor4_2 | A->Y | fall | fast -40 C, 1.32-1.65 V | +0.2173 | +0.1811 | 1.2 | - |
| sg13g2_nor4_2 | B->Y | rise | fast -40 C, 1.32-1.65 V | +0.5359 | +0.5163 | 1.038 | - |
| sg13g2_nor4_2 | B->Y | fall | fast -40 C, 1.32-1.65 V | +0.2163 | +0.1814 | 1.192 | - |
| sg13g2_nor4_2 | C->Y | rise | fast -40 C, 1.32-1.65 V | +0.5093 | +0.4866 | 1.047 | - |
| sg13g2_nor4_2 | C->Y | fall | fast -40 C, 1.32-1.65 V | +0.2154 | +0.1814 | 1.187 | - |
| sg13g2_nor4_2 | D->Y | rise | fast -40 C, 1.32-1.65 V | +0.4683 | +0.4493 | 1.042 | - |
| sg13g2_nor4_2 | D->Y | fall | fast -40 C, 1.32-1.65 V | +0.2132 | +0.1811 | 1.177 | - |
| sg13g2_inv_2 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.4716 | +0.4145 | 1.138 | - |
| sg13g2_inv_2 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4468 | +0.3656 | 1.222 | - |
| sg13g2_inv_4 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.4717 | +0.4136 | 1.141 | - |
| sg13g2_inv_4 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4467 | +0.3648 | 1.224 | - |
| sg13g2_inv_8 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.4712 | +0.4131 | 1.141 | - |
| sg13g2_inv_8 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4443 | +0.3644 | 1.219 | - |
| sg13g2_inv_16 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.4725 | +0.4128 | 1.144 | - |
| sg13g2_inv_16 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4472 | +0.3642 | 1.228 | - |
| sg13g2_buf_2 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6161 | +0.5758 | 1.07 | - |
| sg13g2_buf_2 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5614 | +0.5166 | 1.087 | - |
| sg13g2_buf_4 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6557 | +0.5879 | 1.115 | - |
| sg13g2_buf_4 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5742 | +0.5224 | 1.099 | - |
| sg13g2_buf_16 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6181 | +0.5658 | 1.092 | - |
| sg13g2_buf_16 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5690 | +0.5083 | 1.119 | - |
| sg13g2_dlygate4sd1_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.7505 | +0.7094 | 1.058 | - |
| sg13g2_dlygate4sd1_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.7103 | +0.6579 | 1.08 | - |
| sg13g2_dlygate4sd2_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.8187 | +0.7737 | 1.058 | - |
| sg13g2_dlygate4sd2_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.7918 | +0.7291 | 1.086 | - |
| sg13g2_dlygate4sd3_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +1.1036 | +1.0372 | 1.064 | - |
| sg13g2_dlygate4sd3_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +1.0745 | +0.9932 | 1.082 | - |
| sg13g2_nand2b_1 | A_N->Y | rise | slow 125 C, 1.08-1.35 V | +0.5959 | +0.5711 | 1.043 | - |
| sg13g2_nand2b_1 | A_N->Y | fall | slow 125 C, 1.08-1.35 V | +0.8494 | +0.8322 | 1.021 | - |
| sg13g2_nand2b_1 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.4813 | +0.4312 | 1.116 | - |
| sg13g2_nand2b_1 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.7776 | +0.7433 | 1.046 | - |
| sg13g2_nand2b_2 | A_N->Y | rise | slow 125 C, 1.08-1.35 V | +0.6393 | +0.5938 | 1.077 | - |
| sg13g2_nand2b_2 | A_N->Y | fall | slow 125 C, 1.08-1.35 V | +0.9357 | +0.8870 | 1.055 | - |
| sg13g2_nand2b_2 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.4742 | +0.4191 | 1.132 | - |
| sg13g2_nand2b_2 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.7446 | +0.7081 | 1.052 | - |
| sg13g2_nand3_1 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.4811 | +0.4294 | 1.12 | - |
| sg13g2_nand3_1 | A->Y | fall | slow 125 C, 1.08-1.35 V | +1.0458 | +1.0373 | 1.008 | - |
| sg13g2_nand3_1 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.4858 | +0.4369 | 1.112 | - |
| sg13g2_nand3_1 | B->Y | fall | slow 125 C, 1.08-1.35 V | +1.1030 | +1.0897 | 1.012 | - |
| sg13g2_nand3_1 | C->Y | rise | slow 125 C, 1.08-1.35 V | +0.4896 | +0.4428 | 1.106 | - |
| sg13g2_nand3_1 | C->Y | fall | slow 125 C, 1.08-1.35 V | +1.1398 | +1.1292 | 1.009 | - |
| sg13g2_nand3b_1 | A_N->Y | rise | slow 125 C, 1.08-1.35 V | +0.6002 | +0.5759 | 1.042 | - |
| sg13g2_nand3b_1 | A_N->Y | fall | slow 125 C, 1.08-1.35 V | +1.1914 | +1.1789 | 1.011 | - |
| sg13g2_nand3b_1 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.4865 | +0.4369 | 1.114 | - |
| sg13g2_nand3b_1 | B->Y | fall | slow 125 C, 1.08-1.35 V | +1.1096 | +1.0939 | 1.014 | - |
| sg13g2_nand3b_1 | C->Y | rise | slow 125 C, 1.08-1.35 V | +0.4902 | +0.4429 | 1.107 | - |
| sg13g2_nand3b_1 | C->Y | fall | slow 125 C, 1.08-1.35 V | +1.1455 | +1.1335 | 1.011 | - |
| sg13g2_nand4_1 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.4835 | +0.4344 | 1.113 | - |
| sg13g2_nand4_1 | A->Y | fall | slow 125 C, 1.08-1.35 V | +1.3779 | +1.3915 | 0.99 | - |
| sg13g2_nand4_1 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.4885 | +0.4421 | 1.105 | - |
| sg13g2_nand4_1 | B->Y | fall | slow 125 C, 1.08-1.35 V | +1.4493 | +1.4543 | 0.997 | - |
| sg13g2_nand4_1 | C->Y | rise | slow 125 C, 1.08-1.35 V | +0.4929 | +0.4483 | 1.099 | - |
| sg13g2_nand4_1 | C->Y | fall | slow 125 C, 1.08-1.35 V | +1.4936 | +1.5025 | 0.994 | - |
| sg13g2_nand4_1 | D->Y | rise | slow 125 C, 1.08-1.35 V | +0.4956 | +0.4532 | 1.093 | - |
| sg13g2_nand4_1 | D->Y | fall | slow 125 C, 1.08-1.35 V | +1.5284 | +1.5377 | 0.994 | - |
| sg13g2_nor2_2 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.5636 | +0.5183 | 1.087 | - |
| sg13g2_nor2_2 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.3457 | +0.2576 | 1.342 | the kit's is 34% larger |
| sg13g2_nor2_2 | B->Y | rise | slow 125 C, 1.08-1.35 V | +0.5062 | +0.4577 | 1.106 | - |
| sg13g2_nor2_2 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.3412 | +0.2561 | 1.332 | the kit's is 33% larger |
| sg13g2_nor2b_1 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.8562 | +0.8427 | 1.016 | - |
| sg13g2_nor2b_1 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4509 | +0.3730 | 1.209 | - |
| sg13g2_nor2b_1 | B_N->Y | rise | slow 125 C, 1.08-1.35 V | +1.0334 | +1.0154 | 1.018 | - |
| sg13g2_nor2b_1 | B_N->Y | fall | slow 125 C, 1.08-1.35 V | +0.5332 | +0.5132 | 1.039 | - |
| sg13g2_nor2b_2 | A->Y | rise | slow 125 C, 1.08-1.35 V | +0.8538 | +0.8320 | 1.026 | - |
| sg13g2_nor2b_2 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4555 | +0.3782 | 1.205 | - |
| sg13g2_nor2b_2 | B_N->Y | rise | slow 125 C, 1.08-1.35 V | +1.0614 | +1.0156 | 1.045 | - |
| sg13g2_nor2b_2 | B_N->Y | fall | slow 125 C, 1.08-1.35 V | +0.5807 | +0.5347 | 1.086 | - |
| sg13g2_nor3_2 | A->Y | rise | slow 125 C, 1.08-1.35 V | +1.3997 | +1.3704 | 1.021 | - |
| sg13g2_nor3_2 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4616 | +0.3847 | 1.2 | - |
| sg13g2_nor3_2 | B->Y | rise | slow 125 C, 1.08-1.35 V | +1.3553 | +1.3226 | 1.025 | - |
| sg13g2_nor3_2 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.4556 | +0.3792 | 1.202 | - |
| sg13g2_nor3_2 | C->Y | rise | slow 125 C, 1.08-1.35 V | +1.2815 | +1.2562 | 1.02 | - |
| sg13g2_nor3_2 | C->Y | fall | slow 125 C, 1.08-1.35 V | +0.4523 | +0.3719 | 1.216 | - |
| sg13g2_nor4_1 | A->Y | rise | slow 125 C, 1.08-1.35 V | +1.8898 | +1.9057 | 0.992 | - |
| sg13g2_nor4_1 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4681 | +0.3999 | 1.171 | - |
| sg13g2_nor4_1 | B->Y | rise | slow 125 C, 1.08-1.35 V | +1.8553 | +1.8689 | 0.993 | - |
| sg13g2_nor4_1 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.4620 | +0.3951 | 1.169 | - |
| sg13g2_nor4_1 | C->Y | rise | slow 125 C, 1.08-1.35 V | +1.7998 | +1.8056 | 0.997 | - |
| sg13g2_nor4_1 | C->Y | fall | slow 125 C, 1.08-1.35 V | +0.4580 | +0.3886 | 1.178 | - |
| sg13g2_nor4_1 | D->Y | rise | slow 125 C, 1.08-1.35 V | +1.7176 | +1.7157 | 1.001 | - |
| sg13g2_nor4_1 | D->Y | fall | slow 125 C, 1.08-1.35 V | +0.4560 | +0.3801 | 1.2 | - |
| sg13g2_nor4_2 | A->Y | rise | slow 125 C, 1.08-1.35 V | +1.8973 | +1.8596 | 1.02 | - |
| sg13g2_nor4_2 | A->Y | fall | slow 125 C, 1.08-1.35 V | +0.4683 | +0.3921 | 1.194 | - |
| sg13g2_nor4_2 | B->Y | rise | slow 125 C, 1.08-1.35 V | +1.8628 | +1.8238 | 1.021 | - |
| sg13g2_nor4_2 | B->Y | fall | slow 125 C, 1.08-1.35 V | +0.4619 | +0.3878 | 1.191 | - |
| sg13g2_nor4_2 | C->Y | rise | slow 125 C, 1.08-1.35 V | +1.8035 | +1.7653 | 1.022 | - |
| sg13g2_nor4_2 | C->Y | fall | slow 125 C, 1.08-1.35 V | +0.4577 | +0.3820 | 1.198 | - |
| sg13g2_nor4_2 | D->Y | rise | slow 125 C, 1.08-1.35 V | +1.7089 | +1.6846 | 1.014 | - |
| sg13g2_nor4_2 | D->Y | fall | slow 125 C, 1.08-1.35 V | +0.4520 | +0.3744 | 1.207 | - |
| sg13g2_inv_2 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.2976 | +0.2410 | 1.235 | - |
| sg13g2_inv_2 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3010 | +0.2256 | 1.334 | the kit's is 33% larger |
| sg13g2_inv_4 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.2983 | +0.2406 | 1.24 | - |
| sg13g2_inv_4 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3022 | +0.2253 | 1.341 | the kit's is 34% larger |
| sg13g2_inv_8 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.2985 | +0.2404 | 1.241 | - |
| sg13g2_inv_8 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3022 | +0.2252 | 1.342 | the kit's is 34% larger |
| sg13g2_inv_16 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.2988 | +0.2403 | 1.243 | - |
| sg13g2_inv_16 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3020 | +0.2251 | 1.341 | the kit's is 34% larger |
| sg13g2_buf_2 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3616 | +0.3438 | 1.052 | - |
| sg13g2_buf_2 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3159 | +0.3002 | 1.052 | - |
| sg13g2_buf_4 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3893 | +0.3545 | 1.098 | - |
| sg13g2_buf_4 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3326 | +0.3106 | 1.071 | - |
| sg13g2_buf_16 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3656 | +0.3380 | 1.082 | - |
| sg13g2_buf_16 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3226 | +0.2947 | 1.095 | - |
| sg13g2_dlygate4sd1_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.4310 | +0.4127 | 1.044 | - |
| sg13g2_dlygate4sd1_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3909 | +0.3689 | 1.06 | - |
| sg13g2_dlygate4sd2_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.4706 | +0.4518 | 1.042 | - |
| sg13g2_dlygate4sd2_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.4461 | +0.4190 | 1.065 | - |
| sg13g2_dlygate4sd3_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.6243 | +0.5944 | 1.05 | - |
| sg13g2_dlygate4sd3_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.5915 | +0.5513 | 1.073 | - |
| sg13g2_nand2b_1 | A_N->Y | rise | typical 25 C, 1.2-1.5 V | +0.3416 | +0.3340 | 1.023 | - |
| sg13g2_nand2b_1 | A_N->Y | fall | typical 25 C, 1.2-1.5 V | +0.4515 | +0.4427 | 1.02 | - |
| sg13g2_nand2b_1 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.3049 | +0.2494 | 1.223 | - |
| sg13g2_nand2b_1 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.4555 | +0.4075 | 1.118 | - |
| sg13g2_nand2b_2 | A_N->Y | rise | typical 25 C, 1.2-1.5 V | +0.3764 | +0.3567 | 1.055 | - |
| sg13g2_nand2b_2 | A_N->Y | fall | typical 25 C, 1.2-1.5 V | +0.5106 | +0.4875 | 1.047 | - |
| sg13g2_nand2b_2 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.3020 | +0.2443 | 1.236 | - |
| sg13g2_nand2b_2 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.4326 | +0.3749 | 1.154 | - |
| sg13g2_nand3_1 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.3054 | +0.2493 | 1.225 | - |
| sg13g2_nand3_1 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.5630 | +0.5321 | 1.058 | - |
| sg13g2_nand3_1 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.3079 | +0.2527 | 1.218 | - |
| sg13g2_nand3_1 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.6001 | +0.5703 | 1.052 | - |
| sg13g2_nand3_1 | C->Y | rise | typical 25 C, 1.2-1.5 V | +0.3097 | +0.2555 | 1.212 | - |
| sg13g2_nand3_1 | C->Y | fall | typical 25 C, 1.2-1.5 V | +0.6237 | +0.6006 | 1.038 | - |
| sg13g2_nand3b_1 | A_N->Y | rise | typical 25 C, 1.2-1.5 V | +0.3439 | +0.3364 | 1.022 | - |
| sg13g2_nand3b_1 | A_N->Y | fall | typical 25 C, 1.2-1.5 V | +0.6191 | +0.6114 | 1.013 | - |
| sg13g2_nand3b_1 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.3085 | +0.2527 | 1.221 | - |
| sg13g2_nand3b_1 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.6036 | +0.5728 | 1.054 | - |
| sg13g2_nand3b_1 | C->Y | rise | typical 25 C, 1.2-1.5 V | +0.3099 | +0.2555 | 1.213 | - |
| sg13g2_nand3b_1 | C->Y | fall | typical 25 C, 1.2-1.5 V | +0.6263 | +0.6031 | 1.038 | - |
| sg13g2_nand4_1 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.3071 | +0.2520 | 1.219 | - |
| sg13g2_nand4_1 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.7118 | +0.7022 | 1.014 | - |
| sg13g2_nand4_1 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.3101 | +0.2557 | 1.213 | - |
| sg13g2_nand4_1 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.7583 | +0.7446 | 1.018 | - |
| sg13g2_nand4_1 | C->Y | rise | typical 25 C, 1.2-1.5 V | +0.3118 | +0.2586 | 1.206 | - |
| sg13g2_nand4_1 | C->Y | fall | typical 25 C, 1.2-1.5 V | +0.7863 | +0.7778 | 1.011 | - |
| sg13g2_nand4_1 | D->Y | rise | typical 25 C, 1.2-1.5 V | +0.3130 | +0.2610 | 1.199 | - |
| sg13g2_nand4_1 | D->Y | fall | typical 25 C, 1.2-1.5 V | +0.8105 | +0.8068 | 1.005 | - |
| sg13g2_nor2_2 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.3393 | +0.3050 | 1.113 | - |
| sg13g2_nor2_2 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.2455 | +0.2049 | 1.198 | - |
| sg13g2_nor2_2 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.3029 | +0.2553 | 1.187 | - |
| sg13g2_nor2_2 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.2419 | +0.2046 | 1.183 | - |
| sg13g2_nor2b_1 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.4741 | +0.4518 | 1.049 | - |
| sg13g2_nor2b_1 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3053 | +0.2288 | 1.335 | the kit's is 33% larger |
| sg13g2_nor2b_1 | B_N->Y | rise | typical 25 C, 1.2-1.5 V | +0.5761 | +0.5660 | 1.018 | - |
| sg13g2_nor2b_1 | B_N->Y | fall | typical 25 C, 1.2-1.5 V | +0.2973 | +0.2892 | 1.028 | - |
| sg13g2_nor2b_2 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.4732 | +0.4470 | 1.059 | - |
| sg13g2_nor2b_2 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3093 | +0.2300 | 1.345 | the kit's is 34% larger |
| sg13g2_nor2b_2 | B_N->Y | rise | typical 25 C, 1.2-1.5 V | +0.5979 | +0.5739 | 1.042 | - |
| sg13g2_nor2b_2 | B_N->Y | fall | typical 25 C, 1.2-1.5 V | +0.3265 | +0.3086 | 1.058 | - |
| sg13g2_nor3_2 | A->Y | rise | typical 25 C, 1.2-1.5 V | +0.7676 | +0.7505 | 1.023 | - |
| sg13g2_nor3_2 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3124 | +0.2321 | 1.346 | the kit's is 35% larger |
| sg13g2_nor3_2 | B->Y | rise | typical 25 C, 1.2-1.5 V | +0.7332 | +0.7129 | 1.028 | - |
| sg13g2_nor3_2 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.3099 | +0.2309 | 1.342 | the kit's is 34% larger |
| sg13g2_nor3_2 | C->Y | rise | typical 25 C, 1.2-1.5 V | +0.6773 | +0.6632 | 1.021 | - |
| sg13g2_nor3_2 | C->Y | fall | typical 25 C, 1.2-1.5 V | +0.3060 | +0.2290 | 1.336 | the kit's is 34% larger |
| sg13g2_nor4_1 | A->Y | rise | typical 25 C, 1.2-1.5 V | +1.0281 | +1.0402 | 0.988 | - |
| sg13g2_nor4_1 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3163 | +0.2367 | 1.336 | the kit's is 34% larger |
| sg13g2_nor4_1 | B->Y | rise | typical 25 C, 1.2-1.5 V | +1.0000 | +1.0081 | 0.992 | - |
| sg13g2_nor4_1 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.3152 | +0.2358 | 1.337 | the kit's is 34% larger |
| sg13g2_nor4_1 | C->Y | rise | typical 25 C, 1.2-1.5 V | +0.9592 | +0.9612 | 0.998 | - |
| sg13g2_nor4_1 | C->Y | fall | typical 25 C, 1.2-1.5 V | +0.3121 | +0.2341 | 1.333 | the kit's is 33% larger |
| sg13g2_nor4_1 | D->Y | rise | typical 25 C, 1.2-1.5 V | +0.8979 | +0.8979 | 1.0 | - |
| sg13g2_nor4_1 | D->Y | fall | typical 25 C, 1.2-1.5 V | +0.3102 | +0.2317 | 1.339 | the kit's is 34% larger |
| sg13g2_nor4_2 | A->Y | rise | typical 25 C, 1.2-1.5 V | +1.0326 | +1.0158 | 1.017 | - |
| sg13g2_nor4_2 | A->Y | fall | typical 25 C, 1.2-1.5 V | +0.3160 | +0.2343 | 1.349 | the kit's is 35% larger |
| sg13g2_nor4_2 | B->Y | rise | typical 25 C, 1.2-1.5 V | +1.0044 | +0.9844 | 1.02 | - |
| sg13g2_nor4_2 | B->Y | fall | typical 25 C, 1.2-1.5 V | +0.3151 | +0.2335 | 1.35 | the kit's is 35% larger |
| sg13g2_nor4_2 | C->Y | rise | typical 25 C, 1.2-1.5 V | +0.9616 | +0.9408 | 1.022 | - |
| sg13g2_nor4_2 | C->Y | fall | typical 25 C, 1.2-1.5 V | +0.3125 | +0.2321 | 1.346 | the kit's is 35% larger |
| sg13g2_nor4_2 | D->Y | rise | typical 25 C, 1.2-1.5 V | +0.8965 | +0.8831 | 1.015 | - |
| sg13g2_nor4_2 | D->Y | fall | typical 25 C, 1.2-1.5 V | +0.3081 | +0.2301 | 1.339 | the kit's is 34% larger |

## 3. Corner ratios

The table gives each shipped corner's delay over its delay at typ_1p20V_25C.

| cell | arc | edge | corner | kit | ngspice | kit/ngspice |
|---|---|---|---|---:|---:|---:|
| sg13g2_inv_2 | A->Y | rise | fast_1p32V_m40C | 0.7423 | 0.7633 | -2.74% |
| sg13g2_inv_2 | A->Y | rise | fast_1p65V_m40C | 0.5590 | 0.5954 | -6.11% |
| sg13g2_inv_2 | A->Y | rise | slow_1p08V_125C | 1.3443 | 1.3411 | +0.24% |
| sg13g2_inv_2 | A->Y | rise | slow_1p35V_125C | 0.9931 | 1.0021 | -0.90% |
| sg13g2_inv_2 | A->Y | rise | typ_1p50V_25C | 0.7537 | 0.7810 | -3.49% |
| sg13g2_inv_2 | A->Y | fall | fast_1p32V_m40C | 0.7680 | 0.7975 | -3.70% |
| sg13g2_inv_2 | A->Y | fall | fast_1p65V_m40C | 0.5678 | 0.6060 | -6.29% |
| sg13g2_inv_2 | A->Y | fall | slow_1p08V_125C | 1.3652 | 1.3461 | +1.42% |
| sg13g2_inv_2 | A->Y | fall | slow_1p35V_125C | 1.0067 | 1.0168 | -0.99% |
| sg13g2_inv_2 | A->Y | fall | typ_1p50V_25C | 0.7316 | 0.7742 | -5.50% |
| sg13g2_inv_4 | A->Y | rise | fast_1p32V_m40C | 0.7427 | 0.7634 | -2.71% |
| sg13g2_inv_4 | A->Y | rise | fast_1p65V_m40C | 0.5595 | 0.5955 | -6.05% |
| sg13g2_inv_4 | A->Y | rise | slow_1p08V_125C | 1.3438 | 1.3406 | +0.23% |
| sg13g2_inv_4 | A->Y | rise | slow_1p35V_125C | 0.9929 | 1.0020 | -0.91% |
| sg13g2_inv_4 | A->Y | rise | typ_1p50V_25C | 0.7535 | 0.7811 | -3.53% |
| sg13g2_inv_4 | A->Y | fall | fast_1p32V_m40C | 0.7688 | 0.7976 | -3.61% |
| sg13g2_inv_4 | A->Y | fall | fast_1p65V_m40C | 0.5694 | 0.6060 | -6.04% |
| sg13g2_inv_4 | A->Y | fall | slow_1p08V_125C | 1.3625 | 1.3456 | +1.26% |
| sg13g2_inv_4 | A->Y | fall | slow_1p35V_125C | 1.0058 | 1.0167 | -1.07% |
| sg13g2_inv_4 | A->Y | fall | typ_1p50V_25C | 0.7318 | 0.7742 | -5.47% |
| sg13g2_inv_8 | A->Y | rise | fast_1p32V_m40C | 0.7428 | 0.7635 | -2.71% |
| sg13g2_inv_8 | A->Y | rise | fast_1p65V_m40C | 0.5599 | 0.5956 | -5.98% |
| sg13g2_inv_8 | A->Y | rise | slow_1p08V_125C | 1.3431 | 1.3404 | +0.20% |
| sg13g2_inv_8 | A->Y | rise | slow_1p35V_125C | 0.9930 | 1.0020 | -0.90% |
| sg13g2_inv_8 | A->Y | rise | typ_1p50V_25C | 0.7535 | 0.7811 | -3.53% |
| sg13g2_inv_8 | A->Y | fall | fast_1p32V_m40C | 0.7689 | 0.7976 | -3.60% |
| sg13g2_inv_8 | A->Y | fall | fast_1p65V_m40C | 0.5696 | 0.6060 | -6.02% |
| sg13g2_inv_8 | A->Y | fall | slow_1p08V_125C | 1.3628 | 1.3454 | +1.29% |
| sg13g2_inv_8 | A->Y | fall | slow_1p35V_125C | 1.0081 | 1.0166 | -0.83% |
| sg13g2_inv_8 | A->Y | fall | typ_1p50V_25C | 0.7320 | 0.7742 | -5.46% |
| sg13g2_inv_16 | A->Y | rise | fast_1p32V_m40C | 0.7461 | 0.7635 | -2.28% |
| sg13g2_inv_16 | A->Y | rise | fast_1p65V_m40C | 0.5651 | 0.5956 | -5.11% |
| sg13g2_inv_16 | A->Y | rise | slow_1p08V_125C | 1.3394 | 1.3403 | -0.07% |
| sg13g2_inv_16 | A->Y | rise | slow_1p35V_125C | 0.9920 | 1.0019 | -0.99% |
| sg13g2_inv_16 | A->Y | rise | typ_1p50V_25C | 0.7559 | 0.7811 | -3.23% |
| sg13g2_inv_16 | A->Y | fall | fast_1p32V_m40C | 0.7713 | 0.7976 | -3.31% |
| sg13g2_inv_16 | A->Y | fall | fast_1p65V_m40C | 0.5747 | 0.6060 | -5.16% |
| sg13g2_inv_16 | A->Y | fall | slow_1p08V_125C | 1.3583 | 1.3453 | +0.97% |
| sg13g2_inv_16 | A->Y | fall | slow_1p35V_125C | 1.0048 | 1.0166 | -1.16% |
| sg13g2_inv_16 | A->Y | fall | typ_1p50V_25C | 0.7347 | 0.7742 | -5.10% |
| sg13g2_buf_2 | A->X | rise | fast_1p32V_m40C | 0.6920 | 0.6888 | +0.46% |
| sg13g2_buf_2 | A->X | rise | fast_1p65V_m40C | 0.4961 | 0.4912 | +0.99% |
| sg13g2_buf_2 | A->X | rise | slow_1p08V_125C | 1.4757 | 1.4574 | +1.25% |
| sg13g2_buf_2 | A->X | rise | slow_1p35V_125C | 0.9927 | 0.9890 | +0.37% |
| sg13g2_buf_2 | A->X | rise | typ_1p50V_25C | 0.6849 | 0.6892 | -0.61% |
| sg13g2_buf_2 | A->X | fall | fast_1p32V_m40C | 0.6926 | 0.6929 | -0.05% |
| sg13g2_buf_2 | A->X | fall | fast_1p65V_m40C | 0.5028 | 0.5083 | -1.09% |
| sg13g2_buf_2 | A->X | fall | slow_1p08V_125C | 1.5034 | 1.4879 | +1.04% |
| sg13g2_buf_2 | A->X | fall | slow_1p35V_125C | 1.0253 | 1.0287 | -0.34% |
| sg13g2_buf_2 | A->X | fall | typ_1p50V_25C | 0.7010 | 0.7035 | -0.35% |
| sg13g2_buf_4 | A->X | rise | fast_1p32V_m40C | 0.7074 | 0.7079 | -0.08% |
| sg13g2_buf_4 | A->X | rise | fast_1p65V_m40C | 0.5199 | 0.5196 | +0.07% |
| sg13g2_buf_4 | A->X | rise | slow_1p08V_125C | 1.4526 | 1.4315 | +1.48% |
| sg13g2_buf_4 | A->X | rise | slow_1p35V_125C | 0.9927 | 0.9926 | +0.01% |
| sg13g2_buf_4 | A->X | rise | typ_1p50V_25C | 0.6966 | 0.7059 | -1.32% |
| sg13g2_buf_4 | A->X | fall | fast_1p32V_m40C | 0.6911 | 0.6897 | +0.20% |
| sg13g2_buf_4 | A->X | fall | fast_1p65V_m40C | 0.4890 | 0.4913 | -0.47% |
| sg13g2_buf_4 | A->X | fall | slow_1p08V_125C | 1.4948 | 1.4842 | +0.72% |
| sg13g2_buf_4 | A->X | fall | slow_1p35V_125C | 1.0179 | 1.0220 | -0.40% |
| sg13g2_buf_4 | A->X | fall | typ_1p50V_25C | 0.6931 | 0.6947 | -0.23% |
| sg13g2_buf_16 | A->X | rise | fast_1p32V_m40C | 0.6962 | 0.6907 | +0.79% |
| sg13g2_buf_16 | A->X | rise | fast_1p65V_m40C | 0.5011 | 0.4922 | +1.82% |
| sg13g2_buf_16 | A->X | rise | slow_1p08V_125C | 1.4658 | 1.4546 | +0.77% |
| sg13g2_buf_16 | A->X | rise | slow_1p35V_125C | 0.9891 | 0.9862 | +0.29% |
| sg13g2_buf_16 | A->X | rise | typ_1p50V_25C | 0.6867 | 0.6891 | -0.34% |
| sg13g2_buf_16 | A->X | fall | fast_1p32V_m40C | 0.6992 | 0.6971 | +0.30% |
| sg13g2_buf_16 | A->X | fall | fast_1p65V_m40C | 0.5116 | 0.5146 | -0.58% |
| sg13g2_buf_16 | A->X | fall | slow_1p08V_125C | 1.4886 | 1.4826 | +0.41% |
| sg13g2_buf_16 | A->X | fall | slow_1p35V_125C | 1.0215 | 1.0281 | -0.64% |
| sg13g2_buf_16 | A->X | fall | typ_1p50V_25C | 0.7057 | 0.7072 | -0.21% |
| sg13g2_dlygate4sd1_1 | A->X | rise | fast_1p32V_m40C | 0.6618 | 0.6615 | +0.05% |
| sg13g2_dlygate4sd1_1 | A->X | rise | fast_1p65V_m40C | 0.4545 | 0.4494 | +1.14% |
| sg13g2_dlygate4sd1_1 | A->X | rise | slow_1p08V_125C | 1.5248 | 1.5094 | +1.02% |
| sg13g2_dlygate4sd1_1 | A->X | rise | slow_1p35V_125C | 0.9963 | 0.9939 | +0.25% |
| sg13g2_dlygate4sd1_1 | A->X | rise | typ_1p50V_25C | 0.6627 | 0.6668 | -0.60% |
| sg13g2_dlygate4sd1_1 | A->X | fall | fast_1p32V_m40C | 0.6877 | 0.6917 | -0.58% |
| sg13g2_dlygate4sd1_1 | A->X | fall | fast_1p65V_m40C | 0.5071 | 0.5158 | -1.69% |
| sg13g2_dlygate4sd1_1 | A->X | fall | slow_1p08V_125C | 1.5203 | 1.5034 | +1.13% |
| sg13g2_dlygate4sd1_1 | A->X | fall | slow_1p35V_125C | 1.0303 | 1.0306 | -0.03% |
| sg13g2_dlygate4sd1_1 | A->X | fall | typ_1p50V_25C | 0.7003 | 0.7055 | -0.73% |
| sg13g2_dlygate4sd2_1 | A->X | rise | fast_1p32V_m40C | 0.6780 | 0.6772 | +0.12% |
| sg13g2_dlygate4sd2_1 | A->X | rise | fast_1p65V_m40C | 0.4803 | 0.4771 | +0.65% |
| sg13g2_dlygate4sd2_1 | A->X | rise | slow_1p08V_125C | 1.5085 | 1.4920 | +1.11% |
| sg13g2_dlygate4sd2_1 | A->X | rise | slow_1p35V_125C | 1.0133 | 1.0097 | +0.36% |
| sg13g2_dlygate4sd2_1 | A->X | rise | typ_1p50V_25C | 0.6837 | 0.6871 | -0.50% |
| sg13g2_dlygate4sd2_1 | A->X | fall | fast_1p32V_m40C | 0.6989 | 0.7036 | -0.66% |
| sg13g2_dlygate4sd2_1 | A->X | fall | fast_1p65V_m40C | 0.5203 | 0.5289 | -1.63% |
| sg13g2_dlygate4sd2_1 | A->X | fall | slow_1p08V_125C | 1.4960 | 1.4787 | +1.17% |
| sg13g2_dlygate4sd2_1 | A->X | fall | slow_1p35V_125C | 1.0379 | 1.0392 | -0.12% |
| sg13g2_dlygate4sd2_1 | A->X | fall | typ_1p50V_25C | 0.7133 | 0.7194 | -0.85% |
| sg13g2_dlygate4sd3_1 | A->X | rise | fast_1p32V_m40C | 0.6911 | 0.6933 | -0.31% |
| sg13g2_dlygate4sd3_1 | A->X | rise | fast_1p65V_m40C | 0.5135 | 0.5139 | -0.08% |
| sg13g2_dlygate4sd3_1 | A->X | rise | slow_1p08V_125C | 1.5154 | 1.5020 | +0.89% |
| sg13g2_dlygate4sd3_1 | A->X | rise | slow_1p35V_125C | 1.0617 | 1.0630 | -0.13% |
| sg13g2_dlygate4sd3_1 | A->X | rise | typ_1p50V_25C | 0.7148 | 0.7205 | -0.78% |
| sg13g2_dlygate4sd3_1 | A->X | fall | fast_1p32V_m40C | 0.7057 | 0.7108 | -0.72% |
| sg13g2_dlygate4sd3_1 | A->X | fall | fast_1p65V_m40C | 0.5393 | 0.5486 | -1.70% |
| sg13g2_dlygate4sd3_1 | A->X | fall | slow_1p08V_125C | 1.5098 | 1.4990 | +0.72% |
| sg13g2_dlygate4sd3_1 | A->X | fall | slow_1p35V_125C | 1.0813 | 1.0860 | -0.43% |
| sg13g2_dlygate4sd3_1 | A->X | fall | typ_1p50V_25C | 0.7379 | 0.7453 | -0.99% |
| sg13g2_nand2b_1 | A_N->Y | rise | fast_1p32V_m40C | 0.6789 | 0.6769 | +0.29% |
| sg13g2_nand2b_1 | A_N->Y | rise | fast_1p65V_m40C | 0.4879 | 0.4812 | +1.40% |
| sg13g2_nand2b_1 | A_N->Y | rise | slow_1p08V_125C | 1.4978 | 1.4788 | +1.29% |
| sg13g2_nand2b_1 | A_N->Y | rise | slow_1p35V_125C | 0.9951 | 0.9922 | +0.30% |
| sg13g2_nand2b_1 | A_N->Y | rise | typ_1p50V_25C | 0.6798 | 0.6838 | -0.58% |
| sg13g2_nand2b_1 | A_N->Y | fall | fast_1p32V_m40C | 0.6880 | 0.6899 | -0.27% |
| sg13g2_nand2b_1 | A_N->Y | fall | fast_1p65V_m40C | 0.4891 | 0.4936 | -0.91% |
| sg13g2_nand2b_1 | A_N->Y | fall | slow_1p08V_125C | 1.5688 | 1.5645 | +0.28% |
| sg13g2_nand2b_1 | A_N->Y | fall | slow_1p35V_125C | 1.0110 | 1.0128 | -0.18% |
| sg13g2_nand2b_1 | A_N->Y | fall | typ_1p50V_25C | 0.6706 | 0.6740 | -0.50% |
| sg13g2_nand2b_1 | B->Y | rise | fast_1p32V_m40C | 0.7419 | 0.7608 | -2.48% |
| sg13g2_nand2b_1 | B->Y | rise | fast_1p65V_m40C | 0.5576 | 0.5927 | -5.93% |
| sg13g2_nand2b_1 | B->Y | rise | slow_1p08V_125C | 1.3449 | 1.3475 | -0.19% |
| sg13g2_nand2b_1 | B->Y | rise | slow_1p35V_125C | 0.9941 | 1.0041 | -0.99% |
| sg13g2_nand2b_1 | B->Y | rise | typ_1p50V_25C | 0.7530 | 0.7793 | -3.36% |
| sg13g2_nand2b_1 | B->Y | fall | fast_1p32V_m40C | 0.7377 | 0.7416 | -0.53% |
| sg13g2_nand2b_1 | B->Y | fall | fast_1p65V_m40C | 0.5261 | 0.5388 | -2.36% |
| sg13g2_nand2b_1 | B->Y | fall | slow_1p08V_125C | 1.4694 | 1.4864 | -1.14% |
| sg13g2_nand2b_1 | B->Y | fall | slow_1p35V_125C | 0.9937 | 1.0002 | -0.66% |
| sg13g2_nand2b_1 | B->Y | fall | typ_1p50V_25C | 0.6904 | 0.7038 | -1.91% |
| sg13g2_nand2b_2 | A_N->Y | rise | fast_1p32V_m40C | 0.6916 | 0.6898 | +0.25% |
| sg13g2_nand2b_2 | A_N->Y | rise | fast_1p65V_m40C | 0.4953 | 0.4915 | +0.78% |
| sg13g2_nand2b_2 | A_N->Y | rise | slow_1p08V_125C | 1.4739 | 1.4543 | +1.35% |
| sg13g2_nand2b_2 | A_N->Y | rise | slow_1p35V_125C | 0.9940 | 0.9910 | +0.30% |
| sg13g2_nand2b_2 | A_N->Y | rise | typ_1p50V_25C | 0.6860 | 0.6908 | -0.69% |
| sg13g2_nand2b_2 | A_N->Y | fall | fast_1p32V_m40C | 0.6962 | 0.6962 | +0.00% |
| sg13g2_nand2b_2 | A_N->Y | fall | fast_1p65V_m40C | 0.4925 | 0.4945 | -0.40% |
| sg13g2_nand2b_2 | A_N->Y | fall | slow_1p08V_125C | 1.5402 | 1.5355 | +0.31% |
| sg13g2_nand2b_2 | A_N->Y | fall | slow_1p35V_125C | 1.0053 | 1.0067 | -0.14% |
| sg13g2_nand2b_2 | A_N->Y | fall | typ_1p50V_25C | 0.6757 | 0.6771 | -0.20% |
| sg13g2_nand2b_2 | B->Y | rise | fast_1p32V_m40C | 0.7416 | 0.7621 | -2.70% |
| sg13g2_nand2b_2 | B->Y | rise | fast_1p65V_m40C | 0.5550 | 0.5909 | -6.08% |
| sg13g2_nand2b_2 | B->Y | rise | slow_1p08V_125C | 1.3438 | 1.3428 | +0.07% |
| sg13g2_nand2b_2 | B->Y | rise | slow_1p35V_125C | 0.9931 | 1.0021 | -0.90% |
| sg13g2_nand2b_2 | B->Y | rise | typ_1p50V_25C | 0.7519 | 0.7793 | -3.51% |
| sg13g2_nand2b_2 | B->Y | fall | fast_1p32V_m40C | 0.7667 | 0.7657 | +0.13% |
| sg13g2_nand2b_2 | B->Y | fall | fast_1p65V_m40C | 0.5765 | 0.5918 | -2.59% |
| sg13g2_nand2b_2 | B->Y | fall | slow_1p08V_125C | 1.4284 | 1.4609 | -2.23% |
| sg13g2_nand2b_2 | B->Y | fall | slow_1p35V_125C | 0.9983 | 1.0053 | -0.69% |
| sg13g2_nand2b_2 | B->Y | fall | typ_1p50V_25C | 0.7224 | 0.7320 | -1.30% |
| sg13g2_nand3_1 | A->Y | rise | fast_1p32V_m40C | 0.7411 | 0.7604 | -2.55% |
| sg13g2_nand3_1 | A->Y | rise | fast_1p65V_m40C | 0.5533 | 0.5885 | -5.99% |
| sg13g2_nand3_1 | A->Y | rise | slow_1p08V_125C | 1.3461 | 1.3474 | -0.10% |
| sg13g2_nand3_1 | A->Y | rise | slow_1p35V_125C | 0.9936 | 1.0034 | -0.97% |
| sg13g2_nand3_1 | A->Y | rise | typ_1p50V_25C | 0.7513 | 0.7781 | -3.43% |
| sg13g2_nand3_1 | A->Y | fall | fast_1p32V_m40C | 0.7563 | 0.7459 | +1.39% |
| sg13g2_nand3_1 | A->Y | fall | fast_1p65V_m40C | 0.5662 | 0.5629 | +0.59% |
| sg13g2_nand3_1 | A->Y | fall | slow_1p08V_125C | 1.4827 | 1.5177 | -2.31% |
| sg13g2_nand3_1 | A->Y | fall | slow_1p35V_125C | 0.9924 | 0.9956 | -0.32% |
| sg13g2_nand3_1 | A->Y | fall | typ_1p50V_25C | 0.7067 | 0.7024 | +0.61% |
| sg13g2_nand3_1 | B->Y | rise | fast_1p32V_m40C | 0.7415 | 0.7597 | -2.39% |
| sg13g2_nand3_1 | B->Y | rise | fast_1p65V_m40C | 0.5553 | 0.5899 | -5.87% |
| sg13g2_nand3_1 | B->Y | rise | slow_1p08V_125C | 1.3462 | 1.3498 | -0.27% |
| sg13g2_nand3_1 | B->Y | rise | slow_1p35V_125C | 0.9946 | 1.0046 | -1.00% |
| sg13g2_nand3_1 | B->Y | rise | typ_1p50V_25C | 0.7524 | 0.7781 | -3.31% |
| sg13g2_nand3_1 | B->Y | fall | fast_1p32V_m40C | 0.7364 | 0.7313 | +0.69% |
| sg13g2_nand3_1 | B->Y | fall | fast_1p65V_m40C | 0.5322 | 0.5322 | +0.02% |
| sg13g2_nand3_1 | B->Y | fall | slow_1p08V_125C | 1.5111 | 1.5342 | -1.51% |
| sg13g2_nand3_1 | B->Y | fall | slow_1p35V_125C | 0.9885 | 0.9917 | -0.32% |
| sg13g2_nand3_1 | B->Y | fall | typ_1p50V_25C | 0.6841 | 0.6845 | -0.06% |
| sg13g2_nand3_1 | C->Y | rise | fast_1p32V_m40C | 0.7417 | 0.7590 | -2.27% |
| sg13g2_nand3_1 | C->Y | rise | fast_1p65V_m40C | 0.5564 | 0.5915 | -5.92% |
| sg13g2_nand3_1 | C->Y | rise | slow_1p08V_125C | 1.3463 | 1.3516 | -0.39% |
| sg13g2_nand3_1 | C->Y | rise | slow_1p35V_125C | 0.9955 | 1.0058 | -1.03% |
| sg13g2_nand3_1 | C->Y | rise | typ_1p50V_25C | 0.7534 | 0.7783 | -3.20% |
| sg13g2_nand3_1 | C->Y | fall | fast_1p32V_m40C | 0.7176 | 0.7151 | +0.36% |
| sg13g2_nand3_1 | C->Y | fall | fast_1p65V_m40C | 0.4975 | 0.4984 | -0.18% |
| sg13g2_nand3_1 | C->Y | fall | slow_1p08V_125C | 1.5409 | 1.5560 | -0.97% |
| sg13g2_nand3_1 | C->Y | fall | slow_1p35V_125C | 0.9845 | 0.9879 | -0.34% |
| sg13g2_nand3_1 | C->Y | fall | typ_1p50V_25C | 0.6617 | 0.6642 | -0.37% |
| sg13g2_nand3b_1 | A_N->Y | rise | fast_1p32V_m40C | 0.6770 | 0.6766 | +0.06% |
| sg13g2_nand3b_1 | A_N->Y | rise | fast_1p65V_m40C | 0.4865 | 0.4810 | +1.14% |
| sg13g2_nand3b_1 | A_N->Y | rise | slow_1p08V_125C | 1.4990 | 1.4799 | +1.29% |
| sg13g2_nand3b_1 | A_N->Y | rise | slow_1p35V_125C | 0.9953 | 0.9929 | +0.23% |
| sg13g2_nand3b_1 | A_N->Y | rise | typ_1p50V_25C | 0.6793 | 0.6840 | -0.68% |
| sg13g2_nand3b_1 | A_N->Y | fall | fast_1p32V_m40C | 0.6905 | 0.6916 | -0.16% |
| sg13g2_nand3b_1 | A_N->Y | fall | fast_1p65V_m40C | 0.4843 | 0.4873 | -0.62% |
| sg13g2_nand3b_1 | A_N->Y | fall | slow_1p08V_125C | 1.5931 | 1.5908 | +0.14% |
| sg13g2_nand3b_1 | A_N->Y | fall | slow_1p35V_125C | 0.9986 | 0.9990 | -0.04% |
| sg13g2_nand3b_1 | A_N->Y | fall | typ_1p50V_25C | 0.6567 | 0.6589 | -0.33% |
| sg13g2_nand3b_1 | B->Y | rise | fast_1p32V_m40C | 0.7413 | 0.7596 | -2.41% |
| sg13g2_nand3b_1 | B->Y | rise | fast_1p65V_m40C | 0.5552 | 0.5899 | -5.89% |
| sg13g2_nand3b_1 | B->Y | rise | slow_1p08V_125C | 1.3462 | 1.3498 | -0.27% |
| sg13g2_nand3b_1 | B->Y | rise | slow_1p35V_125C | 0.9944 | 1.0045 | -1.00% |
| sg13g2_nand3b_1 | B->Y | rise | typ_1p50V_25C | 0.7522 | 0.7780 | -3.33% |
| sg13g2_nand3b_1 | B->Y | fall | fast_1p32V_m40C | 0.7360 | 0.7308 | +0.71% |
| sg13g2_nand3b_1 | B->Y | fall | fast_1p65V_m40C | 0.5317 | 0.5315 | +0.05% |
| sg13g2_nand3b_1 | B->Y | fall | slow_1p08V_125C | 1.5111 | 1.5344 | -1.52% |
| sg13g2_nand3b_1 | B->Y | fall | slow_1p35V_125C | 0.9882 | 0.9915 | -0.33% |
| sg13g2_nand3b_1 | B->Y | fall | typ_1p50V_25C | 0.6840 | 0.6842 | -0.03% |
| sg13g2_nand3b_1 | C->Y | rise | fast_1p32V_m40C | 0.7414 | 0.7589 | -2.30% |
| sg13g2_nand3b_1 | C->Y | rise | fast_1p65V_m40C | 0.5563 | 0.5914 | -5.94% |
| sg13g2_nand3b_1 | C->Y | rise | slow_1p08V_125C | 1.3465 | 1.3517 | -0.38% |
| sg13g2_nand3b_1 | C->Y | rise | slow_1p35V_125C | 0.9955 | 1.0057 | -1.02% |
| sg13g2_nand3b_1 | C->Y | rise | typ_1p50V_25C | 0.7535 | 0.7782 | -3.18% |
| sg13g2_nand3b_1 | C->Y | fall | fast_1p32V_m40C | 0.7178 | 0.7146 | +0.44% |
| sg13g2_nand3b_1 | C->Y | fall | fast_1p65V_m40C | 0.4977 | 0.4979 | -0.03% |
| sg13g2_nand3b_1 | C->Y | fall | slow_1p08V_125C | 1.5408 | 1.5561 | -0.99% |
| sg13g2_nand3b_1 | C->Y | fall | slow_1p35V_125C | 0.9848 | 0.9878 | -0.30% |
| sg13g2_nand3b_1 | C->Y | fall | typ_1p50V_25C | 0.6623 | 0.6640 | -0.26% |
| sg13g2_nand4_1 | A->Y | rise | fast_1p32V_m40C | 0.7408 | 0.7596 | -2.47% |
| sg13g2_nand4_1 | A->Y | rise | fast_1p65V_m40C | 0.5523 | 0.5868 | -5.88% |
| sg13g2_nand4_1 | A->Y | rise | slow_1p08V_125C | 1.3464 | 1.3493 | -0.22% |
| sg13g2_nand4_1 | A->Y | rise | slow_1p35V_125C | 0.9938 | 1.0038 | -1.00% |
| sg13g2_nand4_1 | A->Y | rise | typ_1p50V_25C | 0.7511 | 0.7772 | -3.36% |
| sg13g2_nand4_1 | A->Y | fall | fast_1p32V_m40C | 0.7469 | 0.7328 | +1.92% |
| sg13g2_nand4_1 | A->Y | fall | fast_1p65V_m40C | 0.5557 | 0.5414 | +2.66% |
| sg13g2_nand4_1 | A->Y | fall | slow_1p08V_125C | 1.5233 | 1.5546 | -2.02% |
| sg13g2_nand4_1 | A->Y | fall | slow_1p35V_125C | 0.9899 | 0.9893 | +0.06% |
| sg13g2_nand4_1 | A->Y | fall | typ_1p50V_25C | 0.6939 | 0.6830 | +1.59% |
| sg13g2_nand4_1 | B->Y | rise | fast_1p32V_m40C | 0.7413 | 0.7587 | -2.29% |
| sg13g2_nand4_1 | B->Y | rise | fast_1p65V_m40C | 0.5537 | 0.5881 | -5.84% |
| sg13g2_nand4_1 | B->Y | rise | slow_1p08V_125C | 1.3464 | 1.3518 | -0.40% |
| sg13g2_nand4_1 | B->Y | rise | slow_1p35V_125C | 0.9946 | 1.0050 | -1.04% |
| sg13g2_nand4_1 | B->Y | rise | typ_1p50V_25C | 0.7518 | 0.7772 | -3.26% |
| sg13g2_nand4_1 | B->Y | fall | fast_1p32V_m40C | 0.7315 | 0.7229 | +1.18% |
| sg13g2_nand4_1 | B->Y | fall | fast_1p65V_m40C | 0.5283 | 0.5204 | +1.53% |
| sg13g2_nand4_1 | B->Y | fall | slow_1p08V_125C | 1.5425 | 1.5653 | -1.45% |
| sg13g2_nand4_1 | B->Y | fall | slow_1p35V_125C | 0.9844 | 0.9862 | -0.18% |
| sg13g2_nand4_1 | B->Y | fall | typ_1p50V_25C | 0.6755 | 0.6706 | +0.74% |
| sg13g2_nand4_1 | C->Y | rise | fast_1p32V_m40C | 0.7417 | 0.7579 | -2.14% |
| sg13g2_nand4_1 | C->Y | rise | fast_1p65V_m40C | 0.5555 | 0.5894 | -5.75% |
| sg13g2_nand4_1 | C->Y | rise | slow_1p08V_125C | 1.3465 | 1.3537 | -0.53% |
| sg13g2_nand4_1 | C->Y | rise | slow_1p35V_125C | 0.9954 | 1.0062 | -1.08% |
| sg13g2_nand4_1 | C->Y | rise | typ_1p50V_25C | 0.7532 | 0.7772 | -3.10% |
| sg13g2_nand4_1 | C->Y | fall | fast_1p32V_m40C | 0.7182 | 0.7123 | +0.82% |
| sg13g2_nand4_1 | C->Y | fall | fast_1p65V_m40C | 0.5037 | 0.4982 | +1.10% |
| sg13g2_nand4_1 | C->Y | fall | slow_1p08V_125C | 1.5637 | 1.5800 | -1.03% |
| sg13g2_nand4_1 | C->Y | fall | slow_1p35V_125C | 0.9812 | 0.9834 | -0.22% |
| sg13g2_nand4_1 | C->Y | fall | typ_1p50V_25C | 0.6593 | 0.6568 | +0.38% |
| sg13g2_nand4_1 | D->Y | rise | fast_1p32V_m40C | 0.7419 | 0.7572 | -2.02% |
| sg13g2_nand4_1 | D->Y | rise | fast_1p65V_m40C | 0.5568 | 0.5907 | -5.74% |
| sg13g2_nand4_1 | D->Y | rise | slow_1p08V_125C | 1.3467 | 1.3553 | -0.64% |
| sg13g2_nand4_1 | D->Y | rise | slow_1p35V_125C | 0.9966 | 1.0075 | -1.08% |
| sg13g2_nand4_1 | D->Y | rise | typ_1p50V_25C | 0.7543 | 0.7775 | -2.97% |
| sg13g2_nand4_1 | D->Y | fall | fast_1p32V_m40C | 0.7067 | 0.7025 | +0.59% |
| sg13g2_nand4_1 | D->Y | fall | fast_1p65V_m40C | 0.4812 | 0.4767 | +0.95% |
| sg13g2_nand4_1 | D->Y | fall | slow_1p08V_125C | 1.5810 | 1.5916 | -0.66% |
| sg13g2_nand4_1 | D->Y | fall | slow_1p35V_125C | 0.9785 | 0.9809 | -0.24% |
| sg13g2_nand4_1 | D->Y | fall | typ_1p50V_25C | 0.6450 | 0.6440 | +0.16% |
| sg13g2_nor2_2 | A->Y | rise | fast_1p32V_m40C | 0.6925 | 0.7033 | -1.54% |
| sg13g2_nor2_2 | A->Y | rise | fast_1p65V_m40C | 0.4959 | 0.5120 | -3.16% |
| sg13g2_nor2_2 | A->Y | rise | slow_1p08V_125C | 1.4267 | 1.4174 | +0.66% |
| sg13g2_nor2_2 | A->Y | rise | slow_1p35V_125C | 0.9765 | 0.9800 | -0.36% |
| sg13g2_nor2_2 | A->Y | rise | typ_1p50V_25C | 0.6988 | 0.7141 | -2.13% |
| sg13g2_nor2_2 | A->Y | fall | fast_1p32V_m40C | 0.7598 | 0.7795 | -2.53% |
| sg13g2_nor2_2 | A->Y | fall | fast_1p65V_m40C | 0.5378 | 0.5566 | -3.38% |
| sg13g2_nor2_2 | A->Y | fall | slow_1p08V_125C | 1.3499 | 1.2823 | +5.27% |
| sg13g2_nor2_2 | A->Y | fall | slow_1p35V_125C | 0.9707 | 0.9785 | -0.80% |
| sg13g2_nor2_2 | A->Y | fall | typ_1p50V_25C | 0.7008 | 0.7314 | -4.18% |
| sg13g2_nor2_2 | B->Y | rise | fast_1p32V_m40C | 0.7224 | 0.7406 | -2.45% |
| sg13g2_nor2_2 | B->Y | rise | fast_1p65V_m40C | 0.5502 | 0.5784 | -4.89% |
| sg13g2_nor2_2 | B->Y | rise | slow_1p08V_125C | 1.3779 | 1.3747 | +0.23% |
| sg13g2_nor2_2 | B->Y | rise | slow_1p35V_125C | 0.9921 | 0.9969 | -0.48% |
| sg13g2_nor2_2 | B->Y | rise | typ_1p50V_25C | 0.7435 | 0.7659 | -2.93% |
| sg13g2_nor2_2 | B->Y | fall | fast_1p32V_m40C | 0.7577 | 0.7757 | -2.31% |
| sg13g2_nor2_2 | B->Y | fall | fast_1p65V_m40C | 0.5314 | 0.5475 | -2.94% |
| sg13g2_nor2_2 | B->Y | fall | slow_1p08V_125C | 1.3516 | 1.2839 | +5.28% |
| sg13g2_nor2_2 | B->Y | fall | slow_1p35V_125C | 0.9675 | 0.9749 | -0.77% |
| sg13g2_nor2_2 | B->Y | fall | typ_1p50V_25C | 0.6973 | 0.7257 | -3.92% |
| sg13g2_nor2b_1 | A->Y | rise | fast_1p32V_m40C | 0.7122 | 0.7009 | +1.61% |
| sg13g2_nor2b_1 | A->Y | rise | fast_1p65V_m40C | 0.5445 | 0.5482 | -0.69% |
| sg13g2_nor2b_1 | A->Y | rise | slow_1p08V_125C | 1.4268 | 1.4515 | -1.70% |
| sg13g2_nor2b_1 | A->Y | rise | slow_1p35V_125C | 1.0062 | 1.0118 | -0.55% |
| sg13g2_nor2b_1 | A->Y | rise | typ_1p50V_25C | 0.7412 | 0.7380 | +0.43% |
| sg13g2_nor2b_1 | A->Y | fall | fast_1p32V_m40C | 0.7665 | 0.7964 | -3.75% |
| sg13g2_nor2b_1 | A->Y | fall | fast_1p65V_m40C | 0.5641 | 0.6027 | -6.40% |
| sg13g2_nor2b_1 | A->Y | fall | slow_1p08V_125C | 1.3648 | 1.3506 | +1.05% |
| sg13g2_nor2b_1 | A->Y | fall | slow_1p35V_125C | 1.0062 | 1.0185 | -1.21% |
| sg13g2_nor2b_1 | A->Y | fall | typ_1p50V_25C | 0.7302 | 0.7737 | -5.62% |
| sg13g2_nor2b_1 | B_N->Y | rise | fast_1p32V_m40C | 0.6553 | 0.6530 | +0.36% |
| sg13g2_nor2b_1 | B_N->Y | rise | fast_1p65V_m40C | 0.4636 | 0.4593 | +0.94% |
| sg13g2_nor2b_1 | B_N->Y | rise | slow_1p08V_125C | 1.5278 | 1.5211 | +0.45% |
| sg13g2_nor2b_1 | B_N->Y | rise | slow_1p35V_125C | 1.0005 | 1.0014 | -0.09% |
| sg13g2_nor2b_1 | B_N->Y | rise | typ_1p50V_25C | 0.6734 | 0.6782 | -0.71% |
| sg13g2_nor2b_1 | B_N->Y | fall | fast_1p32V_m40C | 0.6830 | 0.6837 | -0.11% |
| sg13g2_nor2b_1 | B_N->Y | fall | fast_1p65V_m40C | 0.4975 | 0.5036 | -1.21% |
| sg13g2_nor2b_1 | B_N->Y | fall | slow_1p08V_125C | 1.5268 | 1.5187 | +0.53% |
| sg13g2_nor2b_1 | B_N->Y | fall | slow_1p35V_125C | 1.0362 | 1.0392 | -0.28% |
| sg13g2_nor2b_1 | B_N->Y | fall | typ_1p50V_25C | 0.6961 | 0.6998 | -0.52% |
| sg13g2_nor2b_2 | A->Y | rise | fast_1p32V_m40C | 0.7122 | 0.7019 | +1.48% |
| sg13g2_nor2b_2 | A->Y | rise | fast_1p65V_m40C | 0.5442 | 0.5491 | -0.91% |
| sg13g2_nor2b_2 | A->Y | rise | slow_1p08V_125C | 1.4262 | 1.4491 | -1.58% |
| sg13g2_nor2b_2 | A->Y | rise | slow_1p35V_125C | 1.0058 | 1.0110 | -0.51% |
| sg13g2_nor2b_2 | A->Y | rise | typ_1p50V_25C | 0.7411 | 0.7385 | +0.36% |
| sg13g2_nor2b_2 | A->Y | fall | fast_1p32V_m40C | 0.7689 | 0.7964 | -3.45% |
| sg13g2_nor2b_2 | A->Y | fall | fast_1p65V_m40C | 0.5679 | 0.6041 | -6.00% |
| sg13g2_nor2b_2 | A->Y | fall | slow_1p08V_125C | 1.3615 | 1.3531 | +0.62% |
| sg13g2_nor2b_2 | A->Y | fall | slow_1p35V_125C | 1.0073 | 1.0193 | -1.17% |
| sg13g2_nor2b_2 | A->Y | fall | typ_1p50V_25C | 0.7327 | 0.7744 | -5.38% |
| sg13g2_nor2b_2 | B_N->Y | rise | fast_1p32V_m40C | 0.6626 | 0.6607 | +0.29% |
| sg13g2_nor2b_2 | B_N->Y | rise | fast_1p65V_m40C | 0.4702 | 0.4661 | +0.88% |
| sg13g2_nor2b_2 | B_N->Y | rise | slow_1p08V_125C | 1.5140 | 1.5061 | +0.52% |
| sg13g2_nor2b_2 | B_N->Y | rise | slow_1p35V_125C | 0.9980 | 0.9987 | -0.06% |
| sg13g2_nor2b_2 | B_N->Y | rise | typ_1p50V_25C | 0.6771 | 0.6814 | -0.62% |
| sg13g2_nor2b_2 | B_N->Y | fall | fast_1p32V_m40C | 0.6919 | 0.6921 | -0.02% |
| sg13g2_nor2b_2 | B_N->Y | fall | fast_1p65V_m40C | 0.5023 | 0.5079 | -1.11% |
| sg13g2_nor2b_2 | B_N->Y | fall | slow_1p08V_125C | 1.5085 | 1.4948 | +0.92% |
| sg13g2_nor2b_2 | B_N->Y | fall | slow_1p35V_125C | 1.0298 | 1.0332 | -0.33% |
| sg13g2_nor2b_2 | B_N->Y | fall | typ_1p50V_25C | 0.7010 | 0.7040 | -0.43% |
| sg13g2_nor3_2 | A->Y | rise | fast_1p32V_m40C | 0.6541 | 0.6476 | +1.00% |
| sg13g2_nor3_2 | A->Y | rise | fast_1p65V_m40C | 0.4640 | 0.4612 | +0.61% |
| sg13g2_nor3_2 | A->Y | rise | slow_1p08V_125C | 1.5178 | 1.5241 | -0.41% |
| sg13g2_nor3_2 | A->Y | rise | slow_1p35V_125C | 1.0008 | 1.0029 | -0.20% |
| sg13g2_nor3_2 | A->Y | rise | typ_1p50V_25C | 0.6850 | 0.6828 | +0.31% |
| sg13g2_nor3_2 | A->Y | fall | fast_1p32V_m40C | 0.7682 | 0.7970 | -3.62% |
| sg13g2_nor3_2 | A->Y | fall | fast_1p65V_m40C | 0.5667 | 0.6058 | -6.46% |
| sg13g2_nor3_2 | A->Y | fall | slow_1p08V_125C | 1.3656 | 1.3566 | +0.66% |
| sg13g2_nor3_2 | A->Y | fall | slow_1p35V_125C | 1.0098 | 1.0214 | -1.14% |
| sg13g2_nor3_2 | A->Y | fall | typ_1p50V_25C | 0.7324 | 0.7754 | -5.54% |
| sg13g2_nor3_2 | B->Y | rise | fast_1p32V_m40C | 0.6715 | 0.6619 | +1.44% |
| sg13g2_nor3_2 | B->Y | rise | fast_1p65V_m40C | 0.4934 | 0.4889 | +0.92% |
| sg13g2_nor3_2 | B->Y | rise | slow_1p08V_125C | 1.4957 | 1.5069 | -0.74% |
| sg13g2_nor3_2 | B->Y | rise | slow_1p35V_125C | 1.0043 | 1.0076 | -0.33% |
| sg13g2_nor3_2 | B->Y | rise | typ_1p50V_25C | 0.7046 | 0.7009 | +0.52% |
| sg13g2_nor3_2 | B->Y | fall | fast_1p32V_m40C | 0.7682 | 0.7967 | -3.58% |
| sg13g2_nor3_2 | B->Y | fall | fast_1p65V_m40C | 0.5654 | 0.6033 | -6.29% |
| sg13g2_nor3_2 | B->Y | fall | slow_1p08V_125C | 1.3634 | 1.3533 | +0.75% |
| sg13g2_nor3_2 | B->Y | fall | slow_1p35V_125C | 1.0086 | 1.0197 | -1.08% |
| sg13g2_nor3_2 | B->Y | fall | typ_1p50V_25C | 0.7319 | 0.7743 | -5.47% |
| sg13g2_nor3_2 | C->Y | rise | fast_1p32V_m40C | 0.6894 | 0.6740 | +2.27% |
| sg13g2_nor3_2 | C->Y | rise | fast_1p65V_m40C | 0.5256 | 0.5145 | +2.15% |
| sg13g2_nor3_2 | C->Y | rise | slow_1p08V_125C | 1.4753 | 1.4943 | -1.27% |
| sg13g2_nor3_2 | C->Y | rise | slow_1p35V_125C | 1.0095 | 1.0137 | -0.42% |
| sg13g2_nor3_2 | C->Y | rise | typ_1p50V_25C | 0.7265 | 0.7181 | +1.16% |
| sg13g2_nor3_2 | C->Y | fall | fast_1p32V_m40C | 0.7680 | 0.7966 | -3.59% |
| sg13g2_nor3_2 | C->Y | fall | fast_1p65V_m40C | 0.5638 | 0.6008 | -6.15% |
| sg13g2_nor3_2 | C->Y | fall | slow_1p08V_125C | 1.3652 | 1.3494 | +1.18% |
| sg13g2_nor3_2 | C->Y | fall | slow_1p35V_125C | 1.0074 | 1.0177 | -1.01% |
| sg13g2_nor3_2 | C->Y | fall | typ_1p50V_25C | 0.7311 | 0.7731 | -5.44% |
| sg13g2_nor4_1 | A->Y | rise | fast_1p32V_m40C | 0.6387 | 0.6339 | +0.75% |
| sg13g2_nor4_1 | A->Y | rise | fast_1p65V_m40C | 0.4471 | 0.4424 | +1.07% |
| sg13g2_nor4_1 | A->Y | rise | slow_1p08V_125C | 1.5405 | 1.5434 | -0.18% |
| sg13g2_nor4_1 | A->Y | rise | slow_1p35V_125C | 1.0039 | 1.0057 | -0.18% |
| sg13g2_nor4_1 | A->Y | rise | typ_1p50V_25C | 0.6756 | 0.6739 | +0.25% |
| sg13g2_nor4_1 | A->Y | fall | fast_1p32V_m40C | 0.7681 | 0.7959 | -3.49% |
| sg13g2_nor4_1 | A->Y | fall | fast_1p65V_m40C | 0.5664 | 0.6070 | -6.69% |
| sg13g2_nor4_1 | A->Y | fall | slow_1p08V_125C | 1.3667 | 1.3660 | +0.05% |
| sg13g2_nor4_1 | A->Y | fall | slow_1p35V_125C | 1.0114 | 1.0260 | -1.43% |
| sg13g2_nor4_1 | A->Y | fall | typ_1p50V_25C | 0.7332 | 0.7764 | -5.56% |
| sg13g2_nor4_1 | B->Y | rise | fast_1p32V_m40C | 0.6475 | 0.6408 | +1.05% |
| sg13g2_nor4_1 | B->Y | rise | fast_1p65V_m40C | 0.4633 | 0.4577 | +1.23% |
| sg13g2_nor4_1 | B->Y | rise | slow_1p08V_125C | 1.5310 | 1.5375 | -0.42% |
| sg13g2_nor4_1 | B->Y | rise | slow_1p35V_125C | 1.0061 | 1.0084 | -0.23% |
| sg13g2_nor4_1 | B->Y | rise | typ_1p50V_25C | 0.6856 | 0.6829 | +0.40% |
| sg13g2_nor4_1 | B->Y | fall | fast_1p32V_m40C | 0.7682 | 0.7956 | -3.44% |
| sg13g2_nor4_1 | B->Y | fall | fast_1p65V_m40C | 0.5663 | 0.6048 | -6.37% |
| sg13g2_nor4_1 | B->Y | fall | slow_1p08V_125C | 1.3658 | 1.3631 | +0.20% |
| sg13g2_nor4_1 | B->Y | fall | slow_1p35V_125C | 1.0128 | 1.0244 | -1.13% |
| sg13g2_nor4_1 | B->Y | fall | typ_1p50V_25C | 0.7323 | 0.7754 | -5.56% |
| sg13g2_nor4_1 | C->Y | rise | fast_1p32V_m40C | 0.6590 | 0.6500 | +1.39% |
| sg13g2_nor4_1 | C->Y | rise | fast_1p65V_m40C | 0.4836 | 0.4760 | +1.59% |
| sg13g2_nor4_1 | C->Y | rise | slow_1p08V_125C | 1.5176 | 1.5284 | -0.70% |
| sg13g2_nor4_1 | C->Y | rise | slow_1p35V_125C | 1.0084 | 1.0112 | -0.28% |
| sg13g2_nor4_1 | C->Y | rise | typ_1p50V_25C | 0.6984 | 0.6941 | +0.62% |
| sg13g2_nor4_1 | C->Y | fall | fast_1p32V_m40C | 0.7686 | 0.7955 | -3.39% |
| sg13g2_nor4_1 | C->Y | fall | fast_1p65V_m40C | 0.5646 | 0.6025 | -6.28% |
| sg13g2_nor4_1 | C->Y | fall | slow_1p08V_125C | 1.3666 | 1.3592 | +0.54% |
| sg13g2_nor4_1 | C->Y | fall | slow_1p35V_125C | 1.0122 | 1.0222 | -0.98% |
| sg13g2_nor4_1 | C->Y | fall | typ_1p50V_25C | 0.7317 | 0.7744 | -5.51% |
| sg13g2_nor4_1 | D->Y | rise | fast_1p32V_m40C | 0.6709 | 0.6581 | +1.94% |
| sg13g2_nor4_1 | D->Y | rise | fast_1p65V_m40C | 0.5063 | 0.4938 | +2.54% |
| sg13g2_nor4_1 | D->Y | rise | slow_1p08V_125C | 1.5062 | 1.5212 | -0.99% |
| sg13g2_nor4_1 | D->Y | rise | slow_1p35V_125C | 1.0125 | 1.0157 | -0.31% |
| sg13g2_nor4_1 | D->Y | rise | typ_1p50V_25C | 0.7133 | 0.7060 | +1.03% |
| sg13g2_nor4_1 | D->Y | fall | fast_1p32V_m40C | 0.7668 | 0.7957 | -3.63% |
| sg13g2_nor4_1 | D->Y | fall | fast_1p65V_m40C | 0.5626 | 0.6002 | -6.26% |
| sg13g2_nor4_1 | D->Y | fall | slow_1p08V_125C | 1.3644 | 1.3544 | +0.74% |
| sg13g2_nor4_1 | D->Y | fall | slow_1p35V_125C | 1.0069 | 1.0199 | -1.28% |
| sg13g2_nor4_1 | D->Y | fall | typ_1p50V_25C | 0.7297 | 0.7734 | -5.64% |
| sg13g2_nor4_2 | A->Y | rise | fast_1p32V_m40C | 0.6399 | 0.6348 | +0.80% |
| sg13g2_nor4_2 | A->Y | rise | fast_1p65V_m40C | 0.4484 | 0.4437 | +1.05% |
| sg13g2_nor4_2 | A->Y | rise | slow_1p08V_125C | 1.5385 | 1.5413 | -0.18% |
| sg13g2_nor4_2 | A->Y | rise | slow_1p35V_125C | 1.0035 | 1.0041 | -0.06% |
| sg13g2_nor4_2 | A->Y | rise | typ_1p50V_25C | 0.6765 | 0.6740 | +0.37% |
| sg13g2_nor4_2 | A->Y | fall | fast_1p32V_m40C | 0.7682 | 0.7970 | -3.61% |
| sg13g2_nor4_2 | A->Y | fall | fast_1p65V_m40C | 0.5667 | 0.6066 | -6.57% |
| sg13g2_nor4_2 | A->Y | fall | slow_1p08V_125C | 1.3667 | 1.3608 | +0.44% |
| sg13g2_nor4_2 | A->Y | fall | slow_1p35V_125C | 1.0115 | 1.0235 | -1.17% |
| sg13g2_nor4_2 | A->Y | fall | typ_1p50V_25C | 0.7336 | 0.7761 | -5.47% |
| sg13g2_nor4_2 | B->Y | rise | fast_1p32V_m40C | 0.6486 | 0.6422 | +1.01% |
| sg13g2_nor4_2 | B->Y | rise | fast_1p65V_m40C | 0.4647 | 0.4596 | +1.12% |
| sg13g2_nor4_2 | B->Y | rise | slow_1p08V_125C | 1.5286 | 1.5346 | -0.39% |
| sg13g2_nor4_2 | B->Y | rise | slow_1p35V_125C | 1.0055 | 1.0070 | -0.15% |
| sg13g2_nor4_2 | B->Y | rise | typ_1p50V_25C | 0.6866 | 0.6836 | +0.45% |
| sg13g2_nor4_2 | B->Y | fall | fast_1p32V_m40C | 0.7682 | 0.7966 | -3.56% |
| sg13g2_nor4_2 | B->Y | fall | fast_1p65V_m40C | 0.5661 | 0.6044 | -6.34% |
| sg13g2_nor4_2 | B->Y | fall | slow_1p08V_125C | 1.3668 | 1.3582 | +0.63% |
| sg13g2_nor4_2 | B->Y | fall | slow_1p35V_125C | 1.0135 | 1.0220 | -0.83% |
| sg13g2_nor4_2 | B->Y | fall | typ_1p50V_25C | 0.7323 | 0.7751 | -5.53% |
| sg13g2_nor4_2 | C->Y | rise | fast_1p32V_m40C | 0.6603 | 0.6514 | +1.37% |
| sg13g2_nor4_2 | C->Y | rise | fast_1p65V_m40C | 0.4851 | 0.4780 | +1.48% |
| sg13g2_nor4_2 | C->Y | rise | slow_1p08V_125C | 1.5154 | 1.5249 | -0.63% |
| sg13g2_nor4_2 | C->Y | rise | slow_1p35V_125C | 1.0076 | 1.0101 | -0.25% |
| sg13g2_nor4_2 | C->Y | rise | typ_1p50V_25C | 0.6992 | 0.6951 | +0.58% |
| sg13g2_nor4_2 | C->Y | fall | fast_1p32V_m40C | 0.7680 | 0.7964 | -3.57% |
| sg13g2_nor4_2 | C->Y | fall | fast_1p65V_m40C | 0.5641 | 0.6021 | -6.31% |
| sg13g2_nor4_2 | C->Y | fall | slow_1p08V_125C | 1.3662 | 1.3548 | +0.84% |
| sg13g2_nor4_2 | C->Y | fall | slow_1p35V_125C | 1.0118 | 1.0201 | -0.82% |
| sg13g2_nor4_2 | C->Y | fall | typ_1p50V_25C | 0.7311 | 0.7740 | -5.54% |
| sg13g2_nor4_2 | D->Y | rise | fast_1p32V_m40C | 0.6729 | 0.6593 | +2.05% |
| sg13g2_nor4_2 | D->Y | rise | fast_1p65V_m40C | 0.5088 | 0.4952 | +2.73% |
| sg13g2_nor4_2 | D->Y | rise | slow_1p08V_125C | 1.5018 | 1.5180 | -1.07% |
| sg13g2_nor4_2 | D->Y | rise | slow_1p35V_125C | 1.0119 | 1.0147 | -0.28% |
| sg13g2_nor4_2 | D->Y | rise | typ_1p50V_25C | 0.7144 | 0.7068 | +1.08% |
| sg13g2_nor4_2 | D->Y | fall | fast_1p32V_m40C | 0.7672 | 0.7964 | -3.66% |
| sg13g2_nor4_2 | D->Y | fall | fast_1p65V_m40C | 0.5620 | 0.5998 | -6.30% |
| sg13g2_nor4_2 | D->Y | fall | slow_1p08V_125C | 1.3634 | 1.3506 | +0.95% |
| sg13g2_nor4_2 | D->Y | fall | slow_1p35V_125C | 1.0076 | 1.0182 | -1.04% |
| sg13g2_nor4_2 | D->Y | fall | typ_1p50V_25C | 0.7305 | 0.7730 | -5.50% |

## 4. Temperature-inversion supply

The slope d(125 C) - d(-40 C) of each arc and edge is taken at the typical process at 18 supplies from 1.65 V down to 0.8 V in 17 equal steps, from this project's own decks (templates/sens.sp, one a cell and temperature). The inversion supply is where the slope changes sign, by linear interpolation between the two supplies around it. A negative slope means the arc is faster hot.

| cell | arc | edge | slope_at_top_ps | slope_at_bottom_ps | inversion_supply_V |
|---|---|---|---:|---:|---:|
| sg13g2_inv_2 | A->Y | rise | +11.93 | -127.08 | 1.241 |
| sg13g2_inv_2 | A->Y | fall | +12.24 | -149.80 | 1.248 |
| sg13g2_inv_4 | A->Y | rise | +11.89 | -126.80 | 1.242 |
| sg13g2_inv_4 | A->Y | fall | +12.20 | -149.44 | 1.249 |
| sg13g2_inv_8 | A->Y | rise | +11.87 | -126.66 | 1.242 |
| sg13g2_inv_8 | A->Y | fall | +12.18 | -149.26 | 1.249 |
| sg13g2_inv_16 | A->Y | rise | +11.86 | -126.59 | 1.242 |
| sg13g2_inv_16 | A->Y | fall | +12.17 | -149.17 | 1.250 |
| sg13g2_buf_2 | A->X | rise | +20.43 | -163.91 | 1.245 |
| sg13g2_buf_2 | A->X | fall | +24.52 | -189.22 | 1.215 |
| sg13g2_buf_4 | A->X | rise | +24.85 | -175.01 | 1.216 |
| sg13g2_buf_4 | A->X | fall | +20.76 | -190.28 | 1.243 |
| sg13g2_buf_16 | A->X | rise | +19.70 | -161.95 | 1.249 |
| sg13g2_buf_16 | A->X | fall | +24.81 | -187.92 | 1.212 |
| sg13g2_dlygate4sd1_1 | A->X | rise | +21.63 | -220.56 | 1.243 |
| sg13g2_dlygate4sd1_1 | A->X | fall | +33.36 | -256.04 | 1.188 |
| sg13g2_dlygate4sd2_1 | A->X | rise | +35.18 | -178.45 | 1.098 |
| sg13g2_dlygate4sd2_1 | A->X | fall | +44.69 | -218.17 | 1.072 |
| sg13g2_dlygate4sd3_1 | A->X | rise | +94.89 | -66.12 | 0.848 |
| sg13g2_dlygate4sd3_1 | A->X | fall | +101.51 | -107.85 | 0.869 |
| sg13g2_nand2b_1 | A_N->Y | rise | +20.59 | -163.01 | 1.237 |
| sg13g2_nand2b_1 | A_N->Y | fall | +41.42 | -346.76 | 1.146 |
| sg13g2_nand2b_1 | B->Y | rise | +11.95 | -129.49 | 1.227 |
| sg13g2_nand2b_1 | B->Y | fall | +24.83 | -323.00 | 1.157 |
| sg13g2_nand2b_2 | A_N->Y | rise | +21.06 | -167.22 | 1.240 |
| sg13g2_nand2b_2 | A_N->Y | fall | +40.58 | -360.88 | 1.150 |
| sg13g2_nand2b_2 | B->Y | rise | +11.18 | -127.83 | 1.241 |
| sg13g2_nand2b_2 | B->Y | fall | +27.08 | -320.38 | 1.131 |
| sg13g2_nand3_1 | A->Y | rise | +11.24 | -130.04 | 1.231 |
| sg13g2_nand3_1 | A->Y | fall | +43.56 | -474.66 | 1.104 |
| sg13g2_nand3_1 | B->Y | rise | +11.66 | -130.54 | 1.223 |
| sg13g2_nand3_1 | B->Y | fall | +42.31 | -485.51 | 1.115 |
| sg13g2_nand3_1 | C->Y | rise | +12.04 | -130.84 | 1.214 |
| sg13g2_nand3_1 | C->Y | fall | +40.65 | -494.26 | 1.130 |
| sg13g2_nand3b_1 | A_N->Y | rise | +20.88 | -164.01 | 1.234 |
| sg13g2_nand3b_1 | A_N->Y | fall | +57.86 | -506.80 | 1.119 |
| sg13g2_nand3b_1 | B->Y | rise | +11.65 | -130.58 | 1.223 |
| sg13g2_nand3b_1 | B->Y | fall | +42.45 | -487.39 | 1.116 |
| sg13g2_nand3b_1 | C->Y | rise | +12.03 | -130.89 | 1.214 |
| sg13g2_nand3b_1 | C->Y | fall | +40.79 | -496.39 | 1.130 |
| sg13g2_nand4_1 | A->Y | rise | +11.11 | -131.14 | 1.228 |
| sg13g2_nand4_1 | A->Y | fall | +61.13 | -638.66 | 1.093 |
| sg13g2_nand4_1 | B->Y | rise | +11.52 | -131.65 | 1.219 |
| sg13g2_nand4_1 | B->Y | fall | +60.63 | -653.86 | 1.097 |
| sg13g2_nand4_1 | C->Y | rise | +11.90 | -131.96 | 1.209 |
| sg13g2_nand4_1 | C->Y | fall | +59.61 | -666.16 | 1.105 |
| sg13g2_nand4_1 | D->Y | rise | +12.22 | -132.26 | 1.201 |
| sg13g2_nand4_1 | D->Y | fall | +58.44 | -672.58 | 1.113 |
| sg13g2_nor2_2 | A->Y | rise | +11.05 | -184.25 | 1.387 |
| sg13g2_nor2_2 | A->Y | fall | +3.42 | -93.22 | 1.527 |
| sg13g2_nor2_2 | B->Y | rise | +14.03 | -172.76 | 1.276 |
| sg13g2_nor2_2 | B->Y | fall | +2.46 | -92.20 | 1.554 |
| sg13g2_nor2b_1 | A->Y | rise | +28.34 | -301.00 | 1.163 |
| sg13g2_nor2b_1 | A->Y | fall | +11.77 | -152.03 | 1.241 |
| sg13g2_nor2b_1 | B_N->Y | rise | +36.04 | -333.45 | 1.186 |
| sg13g2_nor2b_1 | B_N->Y | fall | +25.97 | -190.25 | 1.201 |
| sg13g2_nor2b_2 | A->Y | rise | +27.71 | -298.08 | 1.166 |
| sg13g2_nor2b_2 | A->Y | fall | +12.10 | -154.67 | 1.234 |
| sg13g2_nor2b_2 | B_N->Y | rise | +35.62 | -333.54 | 1.191 |
| sg13g2_nor2b_2 | B_N->Y | fall | +25.97 | -193.86 | 1.202 |
| sg13g2_nor3_2 | A->Y | rise | +41.47 | -500.99 | 1.193 |
| sg13g2_nor3_2 | A->Y | fall | +12.17 | -153.66 | 1.222 |
| sg13g2_nor3_2 | B->Y | rise | +42.67 | -492.67 | 1.179 |
| sg13g2_nor3_2 | B->Y | fall | +11.70 | -152.69 | 1.233 |
| sg13g2_nor3_2 | C->Y | rise | +45.03 | -477.46 | 1.152 |
| sg13g2_nor3_2 | C->Y | fall | +11.15 | -151.48 | 1.245 |
| sg13g2_nor4_1 | A->Y | rise | +59.40 | -716.02 | 1.178 |
| sg13g2_nor4_1 | A->Y | fall | +12.86 | -157.79 | 1.197 |
| sg13g2_nor4_1 | B->Y | rise | +60.37 | -708.54 | 1.172 |
| sg13g2_nor4_1 | B->Y | fall | +12.50 | -156.66 | 1.205 |
| sg13g2_nor4_1 | C->Y | rise | +61.31 | -694.42 | 1.164 |
| sg13g2_nor4_1 | C->Y | fall | +11.98 | -155.55 | 1.218 |
| sg13g2_nor4_1 | D->Y | rise | +63.25 | -671.73 | 1.147 |
| sg13g2_nor4_1 | D->Y | fall | +11.37 | -154.22 | 1.233 |
| sg13g2_nor4_2 | A->Y | rise | +57.95 | -702.69 | 1.183 |
| sg13g2_nor4_2 | A->Y | fall | +12.32 | -155.58 | 1.210 |
| sg13g2_nor4_2 | B->Y | rise | +58.94 | -695.91 | 1.176 |
| sg13g2_nor4_2 | B->Y | fall | +11.98 | -154.56 | 1.218 |
| sg13g2_nor4_2 | C->Y | rise | +59.91 | -682.87 | 1.167 |
| sg13g2_nor4_2 | C->Y | fall | +11.51 | -153.55 | 1.230 |
| sg13g2_nor4_2 | D->Y | rise | +61.92 | -662.24 | 1.149 |
| sg13g2_nor4_2 | D->Y | fall | +10.96 | -152.31 | 1.243 |

## 5. Kit tables against ngspice

Each histogram holds, at one shipped corner, the kit's cell_rise and cell_fall in its group without `when` against ngspice's greatest over side states, at every index point of the kit's tables of the cells' arcs, as (kit - ngspice) / ngspice. It is a finding, not a gate: signoff's reference check judges the written libraries.

```
fast_1p32V_m40C: 4018 entries, median +3.17%
   < -25%      0 
 -25..-20%      0 
 -20..-15%      0 
 -15..-10%      4 #
 -10.. -5%    106 ##
  -5.. +0%    492 ########
  +0.. +5%   2083 ################################
  +5..+10%    920 ##############
 +10..+15%    342 ######
 +15..+20%     39 #
 +20..+25%      3 #
  >= +25%     29 #
```

```
fast_1p65V_m40C: 4018 entries, median +2.88%
   < -25%     26 #
 -25..-20%      0 
 -20..-15%      0 
 -15..-10%      1 #
 -10.. -5%     77 ##
  -5.. +0%    567 #########
  +0.. +5%   2130 ################################
  +5..+10%    868 #############
 +10..+15%    250 ####
 +15..+20%     34 #
 +20..+25%     12 #
  >= +25%     53 #
```

```
slow_1p08V_125C: 4018 entries, median +3.33%
   < -25%      0 
 -25..-20%      0 
 -20..-15%      0 
 -15..-10%      8 #
 -10.. -5%     86 ##
  -5.. +0%    360 ######
  +0.. +5%   2122 ################################
  +5..+10%    974 ###############
 +10..+15%    397 ######
 +15..+20%     44 #
 +20..+25%     18 #
  >= +25%      9 #
```

```
slow_1p35V_125C: 4018 entries, median +2.93%
   < -25%      1 #
 -25..-20%      0 
 -20..-15%      0 
 -15..-10%     12 #
 -10.. -5%     97 ##
  -5.. +0%    442 #######
  +0.. +5%   2188 #################################
  +5..+10%    930 ##############
 +10..+15%    290 #####
 +15..+20%     31 #
 +20..+25%      4 #
  >= +25%     23 #
```

```
typ_1p20V_25C: 4018 entries, median +3.36%
   < -25%      0 
 -25..-20%      0 
 -20..-15%      0 
 -15..-10%     14 #
 -10.. -5%    113 ##
  -5.. +0%    288 #####
  +0.. +5%   2186 #################################
  +5..+10%    970 ###############
 +10..+15%    382 ######
 +15..+20%     38 #
 +20..+25%     13 #
  >= +25%     14 #
```

```
typ_1p50V_25C: 4018 entries, median +2.64%
   < -25%      7 #
 -25..-20%      0 
 -20..-15%      0 
 -15..-10%     20 #
 -10.. -5%    115 ##
  -5.. +0%    547 #########
  +0.. +5%   2186 #################################
  +5..+10%    842 #############
 +10..+15%    236 ####
 +15..+20%     30 #
 +20..+25%      3 #
  >= +25%     32 #
```

## 6. Extrapolation

No corner of this report lies beyond the models' range (-40 to 125 C, and LV supplies up to 1.65 V, SG13G2 Process Specification, sections 1.2 and 2.1).
