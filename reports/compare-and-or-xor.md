# Kit against ngspice: supply and temperature scaling

Made by `alvos compare -lib ihp-sg13g2 -cells "sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2" -inversion all -jobs 3 -report reports/compare-and-or-xor.md` at 2026-12-24 22:01 UTC, inversion decks 28 run and 0 found in the cache. Cells: sg13g2_and2_1, sg13g2_and2_2, sg13g2_and3_1, sg13g2_and3_2, sg13g2_and4_1, sg13g2_and4_2, sg13g2_or2_1, sg13g2_or2_2, sg13g2_or3_1, sg13g2_or3_2, sg13g2_or4_1, sg13g2_or4_2, sg13g2_xor2_1, sg13g2_mux2_2. Each figure is taken at the kit's middle index values of its arc (the fourth of seven of index_1 and index_2 in the typical corner's file, the same at every corner). The kit's value is a lookup in its group without `when`; ngspice's is the greatest over the arc's side states in this project's records under build/sweep, as write-lib's default table holds it. A quotient is positive when the delay grows as the supply drops.

## 1. Findings

An arc and edge is named where the kit's two-supply quotient and ngspice's differ in sign, or in size by more than 25% of ngspice's (the kit-median bar of the specification), worst first.

No arc differs by more than the bar.

## 2. Supply scaling

The table gives each arc's two-supply quotient at each shipped process and temperature with two supplies.

| cell | arc | edge | supplies | kit_ps/mV | ngspice_ps/mV | kit/ngspice | finding |
|---|---|---|---|---:|---:|---:|---:|
| sg13g2_and2_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.1869 | +0.1911 | 0.978 | - |
| sg13g2_and2_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1707 | +0.1677 | 1.018 | - |
| sg13g2_and2_1 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2045 | +0.2094 | 0.976 | - |
| sg13g2_and2_1 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.1746 | +0.1707 | 1.023 | - |
| sg13g2_and2_2 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2194 | +0.2128 | 1.031 | - |
| sg13g2_and2_2 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1981 | +0.1880 | 1.054 | - |
| sg13g2_and2_2 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2339 | +0.2293 | 1.02 | - |
| sg13g2_and2_2 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2009 | +0.1896 | 1.059 | - |
| sg13g2_and3_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2008 | +0.2039 | 0.985 | - |
| sg13g2_and3_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1852 | +0.1819 | 1.018 | - |
| sg13g2_and3_1 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2182 | +0.2217 | 0.984 | - |
| sg13g2_and3_1 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.1889 | +0.1853 | 1.02 | - |
| sg13g2_and3_1 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2338 | +0.2401 | 0.974 | - |
| sg13g2_and3_1 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.1907 | +0.1860 | 1.026 | - |
| sg13g2_and3_2 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2377 | +0.2296 | 1.035 | - |
| sg13g2_and3_2 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2105 | +0.1997 | 1.054 | - |
| sg13g2_and3_2 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2535 | +0.2463 | 1.029 | - |
| sg13g2_and3_2 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2133 | +0.2019 | 1.057 | - |
| sg13g2_and3_2 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2660 | +0.2629 | 1.012 | - |
| sg13g2_and3_2 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.2137 | +0.2021 | 1.058 | - |
| sg13g2_and4_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2166 | +0.2218 | 0.977 | - |
| sg13g2_and4_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1961 | +0.1938 | 1.012 | - |
| sg13g2_and4_1 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2352 | +0.2408 | 0.976 | - |
| sg13g2_and4_1 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.1990 | +0.1973 | 1.008 | - |
| sg13g2_and4_1 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2522 | +0.2609 | 0.966 | - |
| sg13g2_and4_1 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.1998 | +0.1986 | 1.006 | - |
| sg13g2_and4_1 | D->X | rise | fast -40 C, 1.32-1.65 V | +0.2681 | +0.2808 | 0.955 | - |
| sg13g2_and4_1 | D->X | fall | fast -40 C, 1.32-1.65 V | +0.2019 | +0.1986 | 1.017 | - |
| sg13g2_and4_2 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2584 | +0.2501 | 1.033 | - |
| sg13g2_and4_2 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2197 | +0.2097 | 1.048 | - |
| sg13g2_and4_2 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2777 | +0.2690 | 1.032 | - |
| sg13g2_and4_2 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2213 | +0.2119 | 1.044 | - |
| sg13g2_and4_2 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2921 | +0.2882 | 1.013 | - |
| sg13g2_and4_2 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.2233 | +0.2127 | 1.05 | - |
| sg13g2_and4_2 | D->X | rise | fast -40 C, 1.32-1.65 V | +0.3062 | +0.3080 | 0.994 | - |
| sg13g2_and4_2 | D->X | fall | fast -40 C, 1.32-1.65 V | +0.2237 | +0.2125 | 1.053 | - |
| sg13g2_or2_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2036 | +0.2076 | 0.981 | - |
| sg13g2_or2_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.1911 | +0.1870 | 1.022 | - |
| sg13g2_or2_1 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.1974 | +0.2047 | 0.964 | - |
| sg13g2_or2_1 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.1731 | +0.1684 | 1.028 | - |
| sg13g2_or2_2 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2266 | +0.2219 | 1.021 | - |
| sg13g2_or2_2 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2297 | +0.2158 | 1.064 | - |
| sg13g2_or2_2 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2242 | +0.2203 | 1.018 | - |
| sg13g2_or2_2 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2151 | +0.1992 | 1.079 | - |
| sg13g2_or3_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2188 | +0.2203 | 0.993 | - |
| sg13g2_or3_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2299 | +0.2296 | 1.001 | - |
| sg13g2_or3_1 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2166 | +0.2188 | 0.99 | - |
| sg13g2_or3_1 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2108 | +0.2057 | 1.024 | - |
| sg13g2_or3_1 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2100 | +0.2135 | 0.983 | - |
| sg13g2_or3_1 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.1890 | +0.1830 | 1.033 | - |
| sg13g2_or3_2 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2382 | +0.2316 | 1.028 | - |
| sg13g2_or3_2 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2708 | +0.2600 | 1.042 | - |
| sg13g2_or3_2 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2363 | +0.2306 | 1.024 | - |
| sg13g2_or3_2 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2554 | +0.2379 | 1.073 | - |
| sg13g2_or3_2 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2324 | +0.2270 | 1.024 | - |
| sg13g2_or3_2 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.2379 | +0.2166 | 1.098 | - |
| sg13g2_or4_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2324 | +0.2328 | 0.998 | - |
| sg13g2_or4_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2832 | +0.2894 | 0.978 | - |
| sg13g2_or4_1 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2305 | +0.2317 | 0.995 | - |
| sg13g2_or4_1 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2630 | +0.2650 | 0.993 | - |
| sg13g2_or4_1 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2255 | +0.2292 | 0.984 | - |
| sg13g2_or4_1 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.2351 | +0.2345 | 1.003 | - |
| sg13g2_or4_1 | D->X | rise | fast -40 C, 1.32-1.65 V | +0.2185 | +0.2237 | 0.977 | - |
| sg13g2_or4_1 | D->X | fall | fast -40 C, 1.32-1.65 V | +0.2103 | +0.2078 | 1.012 | - |
| sg13g2_or4_2 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.2486 | +0.2420 | 1.027 | - |
| sg13g2_or4_2 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.3311 | +0.3253 | 1.018 | - |
| sg13g2_or4_2 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.2475 | +0.2412 | 1.026 | - |
| sg13g2_or4_2 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.3153 | +0.3009 | 1.048 | - |
| sg13g2_or4_2 | C->X | rise | fast -40 C, 1.32-1.65 V | +0.2434 | +0.2394 | 1.017 | - |
| sg13g2_or4_2 | C->X | fall | fast -40 C, 1.32-1.65 V | +0.2884 | +0.2712 | 1.063 | - |
| sg13g2_or4_2 | D->X | rise | fast -40 C, 1.32-1.65 V | +0.2387 | +0.2354 | 1.014 | - |
| sg13g2_or4_2 | D->X | fall | fast -40 C, 1.32-1.65 V | +0.2643 | +0.2443 | 1.082 | - |
| sg13g2_xor2_1 | A->X | rise | fast -40 C, 1.32-1.65 V | +0.3168 | +0.2871 | 1.104 | - |
| sg13g2_xor2_1 | A->X | fall | fast -40 C, 1.32-1.65 V | +0.2898 | +0.2604 | 1.113 | - |
| sg13g2_xor2_1 | B->X | rise | fast -40 C, 1.32-1.65 V | +0.3131 | +0.2832 | 1.106 | - |
| sg13g2_xor2_1 | B->X | fall | fast -40 C, 1.32-1.65 V | +0.2730 | +0.2269 | 1.203 | - |
| sg13g2_mux2_2 | A0->X | rise | fast -40 C, 1.32-1.65 V | +0.2308 | +0.2308 | 1.0 | - |
| sg13g2_mux2_2 | A0->X | fall | fast -40 C, 1.32-1.65 V | +0.2272 | +0.2141 | 1.061 | - |
| sg13g2_mux2_2 | A1->X | rise | fast -40 C, 1.32-1.65 V | +0.2325 | +0.2307 | 1.008 | - |
| sg13g2_mux2_2 | A1->X | fall | fast -40 C, 1.32-1.65 V | +0.2269 | +0.2141 | 1.06 | - |
| sg13g2_mux2_2 | S->X | rise | fast -40 C, 1.32-1.65 V | +0.2434 | +0.2249 | 1.083 | - |
| sg13g2_mux2_2 | S->X | fall | fast -40 C, 1.32-1.65 V | +0.2330 | +0.2451 | 0.95 | - |
| sg13g2_and2_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6280 | +0.6035 | 1.041 | - |
| sg13g2_and2_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5387 | +0.5146 | 1.047 | - |
| sg13g2_and2_1 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.6601 | +0.6374 | 1.036 | - |
| sg13g2_and2_1 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.5478 | +0.5208 | 1.052 | - |
| sg13g2_and2_2 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6900 | +0.6323 | 1.091 | - |
| sg13g2_and2_2 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5836 | +0.5365 | 1.088 | - |
| sg13g2_and2_2 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.7159 | +0.6651 | 1.077 | - |
| sg13g2_and2_2 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.5888 | +0.5404 | 1.09 | - |
| sg13g2_and3_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6954 | +0.6572 | 1.058 | - |
| sg13g2_and3_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5578 | +0.5274 | 1.058 | - |
| sg13g2_and3_1 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.7382 | +0.7036 | 1.049 | - |
| sg13g2_and3_1 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.5632 | +0.5323 | 1.058 | - |
| sg13g2_and3_1 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.7557 | +0.7314 | 1.033 | - |
| sg13g2_and3_1 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.5679 | +0.5350 | 1.062 | - |
| sg13g2_and3_2 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.7782 | +0.7015 | 1.109 | - |
| sg13g2_and3_2 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5985 | +0.5465 | 1.095 | - |
| sg13g2_and3_2 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.8179 | +0.7514 | 1.089 | - |
| sg13g2_and3_2 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.6017 | +0.5499 | 1.094 | - |
| sg13g2_and3_2 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.8377 | +0.7839 | 1.069 | - |
| sg13g2_and3_2 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.6080 | +0.5521 | 1.101 | - |
| sg13g2_and4_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.7655 | +0.7250 | 1.056 | - |
| sg13g2_and4_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.5685 | +0.5383 | 1.056 | - |
| sg13g2_and4_1 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.8203 | +0.7889 | 1.04 | - |
| sg13g2_and4_1 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.5735 | +0.5424 | 1.057 | - |
| sg13g2_and4_1 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.8493 | +0.8312 | 1.022 | - |
| sg13g2_and4_1 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.5782 | +0.5447 | 1.061 | - |
| sg13g2_and4_1 | D->X | rise | slow 125 C, 1.08-1.35 V | +0.8713 | +0.8617 | 1.011 | - |
| sg13g2_and4_1 | D->X | fall | slow 125 C, 1.08-1.35 V | +0.5837 | +0.5464 | 1.068 | - |
| sg13g2_and4_2 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.8713 | +0.7920 | 1.1 | - |
| sg13g2_and4_2 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.6064 | +0.5554 | 1.092 | - |
| sg13g2_and4_2 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.9247 | +0.8622 | 1.072 | - |
| sg13g2_and4_2 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.6104 | +0.5586 | 1.093 | - |
| sg13g2_and4_2 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.9549 | +0.9088 | 1.051 | - |
| sg13g2_and4_2 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.6158 | +0.5608 | 1.098 | - |
| sg13g2_and4_2 | D->X | rise | slow 125 C, 1.08-1.35 V | +0.9812 | +0.9418 | 1.042 | - |
| sg13g2_and4_2 | D->X | fall | slow 125 C, 1.08-1.35 V | +0.6195 | +0.5628 | 1.101 | - |
| sg13g2_or2_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6133 | +0.5849 | 1.049 | - |
| sg13g2_or2_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.6392 | +0.6135 | 1.042 | - |
| sg13g2_or2_1 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.6033 | +0.5787 | 1.043 | - |
| sg13g2_or2_1 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.5977 | +0.5617 | 1.064 | - |
| sg13g2_or2_2 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6520 | +0.5977 | 1.091 | - |
| sg13g2_or2_2 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.7184 | +0.6643 | 1.081 | - |
| sg13g2_or2_2 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.6414 | +0.5940 | 1.08 | - |
| sg13g2_or2_2 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.6785 | +0.6082 | 1.116 | - |
| sg13g2_or3_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6372 | +0.5965 | 1.068 | - |
| sg13g2_or3_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.7519 | +0.7301 | 1.03 | - |
| sg13g2_or3_1 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.6284 | +0.5934 | 1.059 | - |
| sg13g2_or3_1 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.7243 | +0.6897 | 1.05 | - |
| sg13g2_or3_1 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.6178 | +0.5870 | 1.052 | - |
| sg13g2_or3_1 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.6648 | +0.6167 | 1.078 | - |
| sg13g2_or3_2 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6722 | +0.6065 | 1.108 | - |
| sg13g2_or3_2 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.8564 | +0.8063 | 1.062 | - |
| sg13g2_or3_2 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.6656 | +0.6041 | 1.102 | - |
| sg13g2_or3_2 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.8238 | +0.7606 | 1.083 | - |
| sg13g2_or3_2 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.6554 | +0.5999 | 1.092 | - |
| sg13g2_or3_2 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.7641 | +0.6813 | 1.122 | - |
| sg13g2_or4_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6509 | +0.6054 | 1.075 | - |
| sg13g2_or4_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.8990 | +0.9009 | 0.998 | - |
| sg13g2_or4_1 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.6442 | +0.6032 | 1.068 | - |
| sg13g2_or4_1 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.8742 | +0.8665 | 1.009 | - |
| sg13g2_or4_1 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.6350 | +0.6004 | 1.058 | - |
| sg13g2_or4_1 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.8237 | +0.8072 | 1.021 | - |
| sg13g2_or4_1 | D->X | rise | slow 125 C, 1.08-1.35 V | +0.6227 | +0.5949 | 1.047 | - |
| sg13g2_or4_1 | D->X | fall | slow 125 C, 1.08-1.35 V | +0.7435 | +0.7039 | 1.056 | - |
| sg13g2_or4_2 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.6822 | +0.6142 | 1.111 | - |
| sg13g2_or4_2 | A->X | fall | slow 125 C, 1.08-1.35 V | +1.0420 | +1.0089 | 1.033 | - |
| sg13g2_or4_2 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.6764 | +0.6120 | 1.105 | - |
| sg13g2_or4_2 | B->X | fall | slow 125 C, 1.08-1.35 V | +1.0137 | +0.9730 | 1.042 | - |
| sg13g2_or4_2 | C->X | rise | slow 125 C, 1.08-1.35 V | +0.6707 | +0.6097 | 1.1 | - |
| sg13g2_or4_2 | C->X | fall | slow 125 C, 1.08-1.35 V | +0.9572 | +0.9102 | 1.052 | - |
| sg13g2_or4_2 | D->X | rise | slow 125 C, 1.08-1.35 V | +0.6559 | +0.6058 | 1.083 | - |
| sg13g2_or4_2 | D->X | fall | slow 125 C, 1.08-1.35 V | +0.8735 | +0.8010 | 1.091 | - |
| sg13g2_xor2_1 | A->X | rise | slow 125 C, 1.08-1.35 V | +0.9539 | +1.0128 | 0.942 | - |
| sg13g2_xor2_1 | A->X | fall | slow 125 C, 1.08-1.35 V | +0.7935 | +0.7623 | 1.041 | - |
| sg13g2_xor2_1 | B->X | rise | slow 125 C, 1.08-1.35 V | +0.9421 | +1.0098 | 0.933 | - |
| sg13g2_xor2_1 | B->X | fall | slow 125 C, 1.08-1.35 V | +0.7481 | +0.7198 | 1.039 | - |
| sg13g2_mux2_2 | A0->X | rise | slow 125 C, 1.08-1.35 V | +0.7168 | +0.6452 | 1.111 | - |
| sg13g2_mux2_2 | A0->X | fall | slow 125 C, 1.08-1.35 V | +0.7010 | +0.6417 | 1.093 | - |
| sg13g2_mux2_2 | A1->X | rise | slow 125 C, 1.08-1.35 V | +0.7075 | +0.6446 | 1.098 | - |
| sg13g2_mux2_2 | A1->X | fall | slow 125 C, 1.08-1.35 V | +0.7029 | +0.6416 | 1.096 | - |
| sg13g2_mux2_2 | S->X | rise | slow 125 C, 1.08-1.35 V | +0.7251 | +0.7481 | 0.969 | - |
| sg13g2_mux2_2 | S->X | fall | slow 125 C, 1.08-1.35 V | +0.7301 | +0.7785 | 0.938 | - |
| sg13g2_and2_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3563 | +0.3495 | 1.02 | - |
| sg13g2_and2_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.2979 | +0.2956 | 1.008 | - |
| sg13g2_and2_1 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.3787 | +0.3761 | 1.007 | - |
| sg13g2_and2_1 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3070 | +0.3018 | 1.017 | - |
| sg13g2_and2_2 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3980 | +0.3739 | 1.065 | - |
| sg13g2_and2_2 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3338 | +0.3182 | 1.049 | - |
| sg13g2_and2_2 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.4177 | +0.3973 | 1.051 | - |
| sg13g2_and2_2 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3409 | +0.3217 | 1.06 | - |
| sg13g2_and3_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3857 | +0.3764 | 1.024 | - |
| sg13g2_and3_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3149 | +0.3088 | 1.02 | - |
| sg13g2_and3_1 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.4179 | +0.4076 | 1.025 | - |
| sg13g2_and3_1 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3191 | +0.3139 | 1.016 | - |
| sg13g2_and3_1 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.4336 | +0.4286 | 1.012 | - |
| sg13g2_and3_1 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.3243 | +0.3165 | 1.024 | - |
| sg13g2_and3_2 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.4438 | +0.4060 | 1.093 | - |
| sg13g2_and3_2 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3450 | +0.3283 | 1.051 | - |
| sg13g2_and3_2 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.4680 | +0.4353 | 1.075 | - |
| sg13g2_and3_2 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3503 | +0.3314 | 1.057 | - |
| sg13g2_and3_2 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.4812 | +0.4567 | 1.054 | - |
| sg13g2_and3_2 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.3553 | +0.3329 | 1.067 | - |
| sg13g2_and4_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.4217 | +0.4082 | 1.033 | - |
| sg13g2_and4_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3239 | +0.3200 | 1.012 | - |
| sg13g2_and4_1 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.4592 | +0.4450 | 1.032 | - |
| sg13g2_and4_1 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3298 | +0.3243 | 1.017 | - |
| sg13g2_and4_1 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.4786 | +0.4720 | 1.014 | - |
| sg13g2_and4_1 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.3333 | +0.3266 | 1.021 | - |
| sg13g2_and4_1 | D->X | rise | typical 25 C, 1.2-1.5 V | +0.4955 | +0.4944 | 1.002 | - |
| sg13g2_and4_1 | D->X | fall | typical 25 C, 1.2-1.5 V | +0.3361 | +0.3280 | 1.025 | - |
| sg13g2_and4_2 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.4841 | +0.4445 | 1.089 | - |
| sg13g2_and4_2 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3534 | +0.3370 | 1.049 | - |
| sg13g2_and4_2 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.5180 | +0.4813 | 1.076 | - |
| sg13g2_and4_2 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3592 | +0.3397 | 1.057 | - |
| sg13g2_and4_2 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.5363 | +0.5094 | 1.053 | - |
| sg13g2_and4_2 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.3628 | +0.3411 | 1.064 | - |
| sg13g2_and4_2 | D->X | rise | typical 25 C, 1.2-1.5 V | +0.5534 | +0.5339 | 1.036 | - |
| sg13g2_and4_2 | D->X | fall | typical 25 C, 1.2-1.5 V | +0.3656 | +0.3420 | 1.069 | - |
| sg13g2_or2_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3610 | +0.3527 | 1.024 | - |
| sg13g2_or2_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.3568 | +0.3532 | 1.01 | - |
| sg13g2_or2_1 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.3524 | +0.3466 | 1.017 | - |
| sg13g2_or2_1 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3239 | +0.3178 | 1.019 | - |
| sg13g2_or2_2 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3904 | +0.3669 | 1.064 | - |
| sg13g2_or2_2 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.4117 | +0.3877 | 1.062 | - |
| sg13g2_or2_2 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.3831 | +0.3633 | 1.055 | - |
| sg13g2_or2_2 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.3808 | +0.3525 | 1.08 | - |
| sg13g2_or3_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3787 | +0.3651 | 1.037 | - |
| sg13g2_or3_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.4297 | +0.4271 | 1.006 | - |
| sg13g2_or3_1 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.3745 | +0.3618 | 1.035 | - |
| sg13g2_or3_1 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.4039 | +0.3946 | 1.023 | - |
| sg13g2_or3_1 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.3617 | +0.3549 | 1.019 | - |
| sg13g2_or3_1 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.3602 | +0.3463 | 1.04 | - |
| sg13g2_or3_2 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.4053 | +0.3757 | 1.079 | - |
| sg13g2_or3_2 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.4922 | +0.4691 | 1.049 | - |
| sg13g2_or3_2 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.4020 | +0.3735 | 1.076 | - |
| sg13g2_or3_2 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.4681 | +0.4347 | 1.077 | - |
| sg13g2_or3_2 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.3922 | +0.3691 | 1.063 | - |
| sg13g2_or3_2 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.4281 | +0.3865 | 1.108 | - |
| sg13g2_or4_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.3936 | +0.3752 | 1.049 | - |
| sg13g2_or4_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.5207 | +0.5240 | 0.994 | - |
| sg13g2_or4_1 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.3875 | +0.3732 | 1.038 | - |
| sg13g2_or4_1 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.4985 | +0.4958 | 1.005 | - |
| sg13g2_or4_1 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.3801 | +0.3701 | 1.027 | - |
| sg13g2_or4_1 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.4583 | +0.4511 | 1.016 | - |
| sg13g2_or4_1 | D->X | rise | typical 25 C, 1.2-1.5 V | +0.3708 | +0.3640 | 1.019 | - |
| sg13g2_or4_1 | D->X | fall | typical 25 C, 1.2-1.5 V | +0.4046 | +0.3887 | 1.041 | - |
| sg13g2_or4_2 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.4167 | +0.3836 | 1.086 | - |
| sg13g2_or4_2 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.5990 | +0.5826 | 1.028 | - |
| sg13g2_or4_2 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.4136 | +0.3822 | 1.082 | - |
| sg13g2_or4_2 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.5754 | +0.5523 | 1.042 | - |
| sg13g2_or4_2 | C->X | rise | typical 25 C, 1.2-1.5 V | +0.4077 | +0.3801 | 1.073 | - |
| sg13g2_or4_2 | C->X | fall | typical 25 C, 1.2-1.5 V | +0.5368 | +0.5053 | 1.062 | - |
| sg13g2_or4_2 | D->X | rise | typical 25 C, 1.2-1.5 V | +0.3972 | +0.3759 | 1.057 | - |
| sg13g2_or4_2 | D->X | fall | typical 25 C, 1.2-1.5 V | +0.4869 | +0.4408 | 1.105 | - |
| sg13g2_xor2_1 | A->X | rise | typical 25 C, 1.2-1.5 V | +0.5385 | +0.5553 | 0.97 | - |
| sg13g2_xor2_1 | A->X | fall | typical 25 C, 1.2-1.5 V | +0.4639 | +0.4175 | 1.111 | - |
| sg13g2_xor2_1 | B->X | rise | typical 25 C, 1.2-1.5 V | +0.5310 | +0.5292 | 1.003 | - |
| sg13g2_xor2_1 | B->X | fall | typical 25 C, 1.2-1.5 V | +0.4353 | +0.3821 | 1.139 | - |
| sg13g2_mux2_2 | A0->X | rise | typical 25 C, 1.2-1.5 V | +0.4216 | +0.3877 | 1.088 | - |
| sg13g2_mux2_2 | A0->X | fall | typical 25 C, 1.2-1.5 V | +0.3980 | +0.3696 | 1.077 | - |
| sg13g2_mux2_2 | A1->X | rise | typical 25 C, 1.2-1.5 V | +0.4112 | +0.3875 | 1.061 | - |
| sg13g2_mux2_2 | A1->X | fall | typical 25 C, 1.2-1.5 V | +0.3985 | +0.3696 | 1.078 | - |
| sg13g2_mux2_2 | S->X | rise | typical 25 C, 1.2-1.5 V | +0.4278 | +0.4132 | 1.035 | - |
| sg13g2_mux2_2 | S->X | fall | typical 25 C, 1.2-1.5 V | +0.4170 | +0.4410 | 0.946 | - |

## 3. Corner ratios

The table gives each shipped corner's delay over its delay at typ_1p20V_25C.

| cell | arc | edge | corner | kit | ngspice | kit/ngspice |
|---|---|---|---|---:|---:|---:|
| sg13g2_and2_1 | A->X | rise | fast_1p32V_m40C | 0.6896 | 0.6882 | +0.20% |
| sg13g2_and2_1 | A->X | rise | fast_1p65V_m40C | 0.5071 | 0.5018 | +1.06% |
| sg13g2_and2_1 | A->X | rise | slow_1p08V_125C | 1.4963 | 1.4742 | +1.50% |
| sg13g2_and2_1 | A->X | rise | slow_1p35V_125C | 0.9947 | 0.9925 | +0.22% |
| sg13g2_and2_1 | A->X | rise | typ_1p50V_25C | 0.6838 | 0.6901 | -0.91% |
| sg13g2_and2_1 | A->X | fall | fast_1p32V_m40C | 0.6836 | 0.6854 | -0.25% |
| sg13g2_and2_1 | A->X | fall | fast_1p65V_m40C | 0.4931 | 0.4976 | -0.91% |
| sg13g2_and2_1 | A->X | fall | slow_1p08V_125C | 1.5246 | 1.5056 | +1.26% |
| sg13g2_and2_1 | A->X | fall | slow_1p35V_125C | 1.0327 | 1.0344 | -0.16% |
| sg13g2_and2_1 | A->X | fall | typ_1p50V_25C | 0.6977 | 0.6992 | -0.21% |
| sg13g2_and2_1 | B->X | rise | fast_1p32V_m40C | 0.6740 | 0.6730 | +0.16% |
| sg13g2_and2_1 | B->X | rise | fast_1p65V_m40C | 0.4767 | 0.4715 | +1.10% |
| sg13g2_and2_1 | B->X | rise | slow_1p08V_125C | 1.5061 | 1.4849 | +1.43% |
| sg13g2_and2_1 | B->X | rise | slow_1p35V_125C | 0.9849 | 0.9832 | +0.18% |
| sg13g2_and2_1 | B->X | rise | typ_1p50V_25C | 0.6677 | 0.6710 | -0.49% |
| sg13g2_and2_1 | B->X | fall | fast_1p32V_m40C | 0.6906 | 0.6926 | -0.28% |
| sg13g2_and2_1 | B->X | fall | fast_1p65V_m40C | 0.5047 | 0.5107 | -1.16% |
| sg13g2_and2_1 | B->X | fall | slow_1p08V_125C | 1.5101 | 1.4898 | +1.36% |
| sg13g2_and2_1 | B->X | fall | slow_1p35V_125C | 1.0329 | 1.0358 | -0.28% |
| sg13g2_and2_1 | B->X | fall | typ_1p50V_25C | 0.7028 | 0.7077 | -0.69% |
| sg13g2_and2_2 | A->X | rise | fast_1p32V_m40C | 0.7022 | 0.7020 | +0.02% |
| sg13g2_and2_2 | A->X | rise | fast_1p65V_m40C | 0.5128 | 0.5117 | +0.22% |
| sg13g2_and2_2 | A->X | rise | slow_1p08V_125C | 1.4756 | 1.4522 | +1.62% |
| sg13g2_and2_2 | A->X | rise | slow_1p35V_125C | 0.9885 | 0.9896 | -0.11% |
| sg13g2_and2_2 | A->X | rise | typ_1p50V_25C | 0.6878 | 0.6961 | -1.19% |
| sg13g2_and2_2 | A->X | fall | fast_1p32V_m40C | 0.6969 | 0.6985 | -0.23% |
| sg13g2_and2_2 | A->X | fall | fast_1p65V_m40C | 0.5031 | 0.5078 | -0.93% |
| sg13g2_and2_2 | A->X | fall | slow_1p08V_125C | 1.4894 | 1.4705 | +1.29% |
| sg13g2_and2_2 | A->X | fall | slow_1p35V_125C | 1.0223 | 1.0253 | -0.29% |
| sg13g2_and2_2 | A->X | fall | typ_1p50V_25C | 0.7031 | 0.7066 | -0.49% |
| sg13g2_and2_2 | B->X | rise | fast_1p32V_m40C | 0.6868 | 0.6861 | +0.11% |
| sg13g2_and2_2 | B->X | rise | fast_1p65V_m40C | 0.4844 | 0.4815 | +0.60% |
| sg13g2_and2_2 | B->X | rise | slow_1p08V_125C | 1.4889 | 1.4681 | +1.42% |
| sg13g2_and2_2 | B->X | rise | slow_1p35V_125C | 0.9819 | 0.9827 | -0.08% |
| sg13g2_and2_2 | B->X | rise | typ_1p50V_25C | 0.6713 | 0.6778 | -0.96% |
| sg13g2_and2_2 | B->X | fall | fast_1p32V_m40C | 0.7013 | 0.7041 | -0.40% |
| sg13g2_and2_2 | B->X | fall | fast_1p65V_m40C | 0.5115 | 0.5188 | -1.40% |
| sg13g2_and2_2 | B->X | fall | slow_1p08V_125C | 1.4781 | 1.4599 | +1.24% |
| sg13g2_and2_2 | B->X | fall | slow_1p35V_125C | 1.0231 | 1.0278 | -0.46% |
| sg13g2_and2_2 | B->X | fall | typ_1p50V_25C | 0.7073 | 0.7142 | -0.97% |
| sg13g2_and3_1 | A->X | rise | fast_1p32V_m40C | 0.7005 | 0.6996 | +0.13% |
| sg13g2_and3_1 | A->X | rise | fast_1p65V_m40C | 0.5235 | 0.5194 | +0.79% |
| sg13g2_and3_1 | A->X | rise | slow_1p08V_125C | 1.4982 | 1.4701 | +1.91% |
| sg13g2_and3_1 | A->X | rise | slow_1p35V_125C | 0.9967 | 0.9948 | +0.19% |
| sg13g2_and3_1 | A->X | rise | typ_1p50V_25C | 0.6910 | 0.6975 | -0.93% |
| sg13g2_and3_1 | A->X | fall | fast_1p32V_m40C | 0.6825 | 0.6840 | -0.22% |
| sg13g2_and3_1 | A->X | fall | fast_1p65V_m40C | 0.4825 | 0.4864 | -0.79% |
| sg13g2_and3_1 | A->X | fall | slow_1p08V_125C | 1.5207 | 1.5004 | +1.35% |
| sg13g2_and3_1 | A->X | fall | slow_1p35V_125C | 1.0280 | 1.0317 | -0.35% |
| sg13g2_and3_1 | A->X | fall | typ_1p50V_25C | 0.6910 | 0.6951 | -0.59% |
| sg13g2_and3_1 | B->X | rise | fast_1p32V_m40C | 0.6853 | 0.6865 | -0.17% |
| sg13g2_and3_1 | B->X | rise | fast_1p65V_m40C | 0.4976 | 0.4952 | +0.49% |
| sg13g2_and3_1 | B->X | rise | slow_1p08V_125C | 1.5040 | 1.4825 | +1.45% |
| sg13g2_and3_1 | B->X | rise | slow_1p35V_125C | 0.9846 | 0.9859 | -0.13% |
| sg13g2_and3_1 | B->X | rise | typ_1p50V_25C | 0.6733 | 0.6804 | -1.04% |
| sg13g2_and3_1 | B->X | fall | fast_1p32V_m40C | 0.6890 | 0.6913 | -0.33% |
| sg13g2_and3_1 | B->X | fall | fast_1p65V_m40C | 0.4936 | 0.4989 | -1.06% |
| sg13g2_and3_1 | B->X | fall | slow_1p08V_125C | 1.5074 | 1.4857 | +1.46% |
| sg13g2_and3_1 | B->X | fall | slow_1p35V_125C | 1.0309 | 1.0335 | -0.25% |
| sg13g2_and3_1 | B->X | fall | typ_1p50V_25C | 0.7000 | 0.7037 | -0.53% |
| sg13g2_and3_1 | C->X | rise | fast_1p32V_m40C | 0.6729 | 0.6736 | -0.09% |
| sg13g2_and3_1 | C->X | rise | fast_1p65V_m40C | 0.4705 | 0.4663 | +0.91% |
| sg13g2_and3_1 | C->X | rise | slow_1p08V_125C | 1.5148 | 1.4975 | +1.16% |
| sg13g2_and3_1 | C->X | rise | slow_1p35V_125C | 0.9795 | 0.9808 | -0.14% |
| sg13g2_and3_1 | C->X | rise | typ_1p50V_25C | 0.6587 | 0.6636 | -0.74% |
| sg13g2_and3_1 | C->X | fall | fast_1p32V_m40C | 0.6943 | 0.6969 | -0.37% |
| sg13g2_and3_1 | C->X | fall | fast_1p65V_m40C | 0.5033 | 0.5102 | -1.35% |
| sg13g2_and3_1 | C->X | fall | slow_1p08V_125C | 1.4968 | 1.4745 | +1.52% |
| sg13g2_and3_1 | C->X | fall | slow_1p35V_125C | 1.0315 | 1.0350 | -0.34% |
| sg13g2_and3_1 | C->X | fall | typ_1p50V_25C | 0.7048 | 0.7111 | -0.89% |
| sg13g2_and3_2 | A->X | rise | fast_1p32V_m40C | 0.7090 | 0.7129 | -0.54% |
| sg13g2_and3_2 | A->X | rise | fast_1p65V_m40C | 0.5262 | 0.5279 | -0.32% |
| sg13g2_and3_2 | A->X | rise | slow_1p08V_125C | 1.4768 | 1.4541 | +1.56% |
| sg13g2_and3_2 | A->X | rise | slow_1p35V_125C | 0.9871 | 0.9915 | -0.44% |
| sg13g2_and3_2 | A->X | rise | typ_1p50V_25C | 0.6897 | 0.7026 | -1.83% |
| sg13g2_and3_2 | A->X | fall | fast_1p32V_m40C | 0.6967 | 0.6976 | -0.13% |
| sg13g2_and3_2 | A->X | fall | fast_1p65V_m40C | 0.4957 | 0.4995 | -0.76% |
| sg13g2_and3_2 | A->X | fall | slow_1p08V_125C | 1.4871 | 1.4676 | +1.33% |
| sg13g2_and3_2 | A->X | fall | slow_1p35V_125C | 1.0197 | 1.0242 | -0.44% |
| sg13g2_and3_2 | A->X | fall | typ_1p50V_25C | 0.7006 | 0.7040 | -0.49% |
| sg13g2_and3_2 | B->X | rise | fast_1p32V_m40C | 0.6964 | 0.6992 | -0.40% |
| sg13g2_and3_2 | B->X | rise | fast_1p65V_m40C | 0.5034 | 0.5037 | -0.07% |
| sg13g2_and3_2 | B->X | rise | slow_1p08V_125C | 1.4898 | 1.4723 | +1.19% |
| sg13g2_and3_2 | B->X | rise | slow_1p35V_125C | 0.9803 | 0.9845 | -0.42% |
| sg13g2_and3_2 | B->X | rise | typ_1p50V_25C | 0.6761 | 0.6860 | -1.44% |
| sg13g2_and3_2 | B->X | fall | fast_1p32V_m40C | 0.7001 | 0.7031 | -0.42% |
| sg13g2_and3_2 | B->X | fall | fast_1p65V_m40C | 0.5030 | 0.5098 | -1.33% |
| sg13g2_and3_2 | B->X | fall | slow_1p08V_125C | 1.4779 | 1.4576 | +1.39% |
| sg13g2_and3_2 | B->X | fall | slow_1p35V_125C | 1.0231 | 1.0268 | -0.36% |
| sg13g2_and3_2 | B->X | fall | typ_1p50V_25C | 0.7058 | 0.7115 | -0.81% |
| sg13g2_and3_2 | C->X | rise | fast_1p32V_m40C | 0.6831 | 0.6847 | -0.23% |
| sg13g2_and3_2 | C->X | rise | fast_1p65V_m40C | 0.4775 | 0.4748 | +0.58% |
| sg13g2_and3_2 | C->X | rise | slow_1p08V_125C | 1.5061 | 1.4919 | +0.95% |
| sg13g2_and3_2 | C->X | rise | slow_1p35V_125C | 0.9764 | 0.9799 | -0.36% |
| sg13g2_and3_2 | C->X | rise | typ_1p50V_25C | 0.6619 | 0.6685 | -0.99% |
| sg13g2_and3_2 | C->X | fall | fast_1p32V_m40C | 0.7034 | 0.7075 | -0.58% |
| sg13g2_and3_2 | C->X | fall | fast_1p65V_m40C | 0.5110 | 0.5192 | -1.56% |
| sg13g2_and3_2 | C->X | fall | slow_1p08V_125C | 1.4705 | 1.4499 | +1.42% |
| sg13g2_and3_2 | C->X | fall | slow_1p35V_125C | 1.0226 | 1.0288 | -0.60% |
| sg13g2_and3_2 | C->X | fall | typ_1p50V_25C | 0.7092 | 0.7179 | -1.21% |
| sg13g2_and4_1 | A->X | rise | fast_1p32V_m40C | 0.7046 | 0.7077 | -0.43% |
| sg13g2_and4_1 | A->X | rise | fast_1p65V_m40C | 0.5307 | 0.5294 | +0.26% |
| sg13g2_and4_1 | A->X | rise | slow_1p08V_125C | 1.4966 | 1.4735 | +1.57% |
| sg13g2_and4_1 | A->X | rise | slow_1p35V_125C | 0.9937 | 0.9964 | -0.27% |
| sg13g2_and4_1 | A->X | rise | typ_1p50V_25C | 0.6922 | 0.7016 | -1.34% |
| sg13g2_and4_1 | A->X | fall | fast_1p32V_m40C | 0.6822 | 0.6835 | -0.19% |
| sg13g2_and4_1 | A->X | fall | fast_1p65V_m40C | 0.4743 | 0.4787 | -0.91% |
| sg13g2_and4_1 | A->X | fall | slow_1p08V_125C | 1.5202 | 1.4953 | +1.66% |
| sg13g2_and4_1 | A->X | fall | slow_1p35V_125C | 1.0271 | 1.0299 | -0.27% |
| sg13g2_and4_1 | A->X | fall | typ_1p50V_25C | 0.6878 | 0.6926 | -0.68% |
| sg13g2_and4_1 | B->X | rise | fast_1p32V_m40C | 0.6915 | 0.6954 | -0.56% |
| sg13g2_and4_1 | B->X | rise | fast_1p65V_m40C | 0.5086 | 0.5079 | +0.12% |
| sg13g2_and4_1 | B->X | rise | slow_1p08V_125C | 1.5056 | 1.4901 | +1.04% |
| sg13g2_and4_1 | B->X | rise | slow_1p35V_125C | 0.9834 | 0.9876 | -0.43% |
| sg13g2_and4_1 | B->X | rise | typ_1p50V_25C | 0.6752 | 0.6851 | -1.45% |
| sg13g2_and4_1 | B->X | fall | fast_1p32V_m40C | 0.6868 | 0.6907 | -0.56% |
| sg13g2_and4_1 | B->X | fall | fast_1p65V_m40C | 0.4847 | 0.4908 | -1.25% |
| sg13g2_and4_1 | B->X | fall | slow_1p08V_125C | 1.5050 | 1.4815 | +1.59% |
| sg13g2_and4_1 | B->X | fall | slow_1p35V_125C | 1.0283 | 1.0319 | -0.35% |
| sg13g2_and4_1 | B->X | fall | typ_1p50V_25C | 0.6953 | 0.7013 | -0.85% |
| sg13g2_and4_1 | C->X | rise | fast_1p32V_m40C | 0.6816 | 0.6845 | -0.43% |
| sg13g2_and4_1 | C->X | rise | fast_1p65V_m40C | 0.4864 | 0.4838 | +0.53% |
| sg13g2_and4_1 | C->X | rise | slow_1p08V_125C | 1.5166 | 1.5060 | +0.70% |
| sg13g2_and4_1 | C->X | rise | slow_1p35V_125C | 0.9787 | 0.9828 | -0.42% |
| sg13g2_and4_1 | C->X | rise | typ_1p50V_25C | 0.6632 | 0.6699 | -1.01% |
| sg13g2_and4_1 | C->X | fall | fast_1p32V_m40C | 0.6916 | 0.6963 | -0.67% |
| sg13g2_and4_1 | C->X | fall | fast_1p65V_m40C | 0.4946 | 0.5013 | -1.33% |
| sg13g2_and4_1 | C->X | fall | slow_1p08V_125C | 1.4971 | 1.4711 | +1.77% |
| sg13g2_and4_1 | C->X | fall | slow_1p35V_125C | 1.0308 | 1.0336 | -0.27% |
| sg13g2_and4_1 | C->X | fall | typ_1p50V_25C | 0.7013 | 0.7085 | -1.03% |
| sg13g2_and4_1 | D->X | rise | fast_1p32V_m40C | 0.6718 | 0.6740 | -0.33% |
| sg13g2_and4_1 | D->X | rise | fast_1p65V_m40C | 0.4639 | 0.4588 | +1.10% |
| sg13g2_and4_1 | D->X | rise | slow_1p08V_125C | 1.5285 | 1.5195 | +0.59% |
| sg13g2_and4_1 | D->X | rise | slow_1p35V_125C | 0.9757 | 0.9793 | -0.37% |
| sg13g2_and4_1 | D->X | rise | typ_1p50V_25C | 0.6507 | 0.6556 | -0.74% |
| sg13g2_and4_1 | D->X | fall | fast_1p32V_m40C | 0.6960 | 0.7005 | -0.64% |
| sg13g2_and4_1 | D->X | fall | fast_1p65V_m40C | 0.5021 | 0.5103 | -1.60% |
| sg13g2_and4_1 | D->X | fall | slow_1p08V_125C | 1.4885 | 1.4631 | +1.74% |
| sg13g2_and4_1 | D->X | fall | slow_1p35V_125C | 1.0298 | 1.0349 | -0.49% |
| sg13g2_and4_1 | D->X | fall | typ_1p50V_25C | 0.7065 | 0.7144 | -1.11% |
| sg13g2_and4_2 | A->X | rise | fast_1p32V_m40C | 0.7135 | 0.7190 | -0.77% |
| sg13g2_and4_2 | A->X | rise | fast_1p65V_m40C | 0.5330 | 0.5364 | -0.64% |
| sg13g2_and4_2 | A->X | rise | slow_1p08V_125C | 1.4846 | 1.4655 | +1.30% |
| sg13g2_and4_2 | A->X | rise | slow_1p35V_125C | 0.9868 | 0.9925 | -0.57% |
| sg13g2_and4_2 | A->X | rise | typ_1p50V_25C | 0.6926 | 0.7050 | -1.75% |
| sg13g2_and4_2 | A->X | fall | fast_1p32V_m40C | 0.6959 | 0.6972 | -0.18% |
| sg13g2_and4_2 | A->X | fall | fast_1p65V_m40C | 0.4892 | 0.4937 | -0.91% |
| sg13g2_and4_2 | A->X | fall | slow_1p08V_125C | 1.4872 | 1.4647 | +1.54% |
| sg13g2_and4_2 | A->X | fall | slow_1p35V_125C | 1.0201 | 1.0235 | -0.33% |
| sg13g2_and4_2 | A->X | fall | typ_1p50V_25C | 0.6976 | 0.7026 | -0.71% |
| sg13g2_and4_2 | B->X | rise | fast_1p32V_m40C | 0.7013 | 0.7060 | -0.67% |
| sg13g2_and4_2 | B->X | rise | fast_1p65V_m40C | 0.5113 | 0.5146 | -0.64% |
| sg13g2_and4_2 | B->X | rise | slow_1p08V_125C | 1.4967 | 1.4871 | +0.64% |
| sg13g2_and4_2 | B->X | rise | slow_1p35V_125C | 0.9791 | 0.9852 | -0.62% |
| sg13g2_and4_2 | B->X | rise | typ_1p50V_25C | 0.6779 | 0.6887 | -1.57% |
| sg13g2_and4_2 | B->X | fall | fast_1p32V_m40C | 0.6986 | 0.7026 | -0.57% |
| sg13g2_and4_2 | B->X | fall | fast_1p65V_m40C | 0.4969 | 0.5036 | -1.33% |
| sg13g2_and4_2 | B->X | fall | slow_1p08V_125C | 1.4769 | 1.4554 | +1.48% |
| sg13g2_and4_2 | B->X | fall | slow_1p35V_125C | 1.0217 | 1.0261 | -0.43% |
| sg13g2_and4_2 | B->X | fall | typ_1p50V_25C | 0.7024 | 0.7099 | -1.06% |
| sg13g2_and4_2 | C->X | rise | fast_1p32V_m40C | 0.6916 | 0.6939 | -0.33% |
| sg13g2_and4_2 | C->X | rise | fast_1p65V_m40C | 0.4911 | 0.4904 | +0.16% |
| sg13g2_and4_2 | C->X | rise | slow_1p08V_125C | 1.5123 | 1.5057 | +0.44% |
| sg13g2_and4_2 | C->X | rise | slow_1p35V_125C | 0.9762 | 0.9807 | -0.46% |
| sg13g2_and4_2 | C->X | rise | typ_1p50V_25C | 0.6654 | 0.6730 | -1.12% |
| sg13g2_and4_2 | C->X | fall | fast_1p32V_m40C | 0.7022 | 0.7069 | -0.67% |
| sg13g2_and4_2 | C->X | fall | fast_1p65V_m40C | 0.5037 | 0.5123 | -1.68% |
| sg13g2_and4_2 | C->X | fall | slow_1p08V_125C | 1.4703 | 1.4482 | +1.53% |
| sg13g2_and4_2 | C->X | fall | slow_1p35V_125C | 1.0223 | 1.0282 | -0.57% |
| sg13g2_and4_2 | C->X | fall | typ_1p50V_25C | 0.7067 | 0.7161 | -1.31% |
| sg13g2_and4_2 | D->X | rise | fast_1p32V_m40C | 0.6806 | 0.6825 | -0.28% |
| sg13g2_and4_2 | D->X | rise | fast_1p65V_m40C | 0.4692 | 0.4654 | +0.81% |
| sg13g2_and4_2 | D->X | rise | slow_1p08V_125C | 1.5272 | 1.5202 | +0.46% |
| sg13g2_and4_2 | D->X | rise | slow_1p35V_125C | 0.9732 | 0.9773 | -0.42% |
| sg13g2_and4_2 | D->X | rise | typ_1p50V_25C | 0.6528 | 0.6580 | -0.79% |
| sg13g2_and4_2 | D->X | fall | fast_1p32V_m40C | 0.7046 | 0.7103 | -0.81% |
| sg13g2_and4_2 | D->X | fall | fast_1p65V_m40C | 0.5097 | 0.5197 | -1.92% |
| sg13g2_and4_2 | D->X | fall | slow_1p08V_125C | 1.4644 | 1.4426 | +1.51% |
| sg13g2_and4_2 | D->X | fall | slow_1p35V_125C | 1.0230 | 1.0297 | -0.65% |
| sg13g2_and4_2 | D->X | fall | typ_1p50V_25C | 0.7106 | 0.7212 | -1.47% |
| sg13g2_or2_1 | A->X | rise | fast_1p32V_m40C | 0.6826 | 0.6831 | -0.07% |
| sg13g2_or2_1 | A->X | rise | fast_1p65V_m40C | 0.4830 | 0.4792 | +0.78% |
| sg13g2_or2_1 | A->X | rise | slow_1p08V_125C | 1.4856 | 1.4632 | +1.53% |
| sg13g2_or2_1 | A->X | rise | slow_1p35V_125C | 0.9936 | 0.9933 | +0.04% |
| sg13g2_or2_1 | A->X | rise | typ_1p50V_25C | 0.6782 | 0.6851 | -1.01% |
| sg13g2_or2_1 | A->X | fall | fast_1p32V_m40C | 0.6758 | 0.6759 | -0.02% |
| sg13g2_or2_1 | A->X | fall | fast_1p65V_m40C | 0.4892 | 0.4928 | -0.73% |
| sg13g2_or2_1 | A->X | fall | slow_1p08V_125C | 1.5255 | 1.5081 | +1.15% |
| sg13g2_or2_1 | A->X | fall | slow_1p35V_125C | 1.0151 | 1.0168 | -0.16% |
| sg13g2_or2_1 | A->X | fall | typ_1p50V_25C | 0.6834 | 0.6857 | -0.33% |
| sg13g2_or2_1 | B->X | rise | fast_1p32V_m40C | 0.6731 | 0.6748 | -0.25% |
| sg13g2_or2_1 | B->X | rise | fast_1p65V_m40C | 0.4711 | 0.4644 | +1.44% |
| sg13g2_or2_1 | B->X | rise | slow_1p08V_125C | 1.4977 | 1.4759 | +1.48% |
| sg13g2_or2_1 | B->X | rise | slow_1p35V_125C | 0.9924 | 0.9893 | +0.31% |
| sg13g2_or2_1 | B->X | rise | typ_1p50V_25C | 0.6721 | 0.6761 | -0.60% |
| sg13g2_or2_1 | B->X | fall | fast_1p32V_m40C | 0.6921 | 0.6930 | -0.12% |
| sg13g2_or2_1 | B->X | fall | fast_1p65V_m40C | 0.5236 | 0.5275 | -0.75% |
| sg13g2_or2_1 | B->X | fall | slow_1p08V_125C | 1.5083 | 1.4860 | +1.50% |
| sg13g2_or2_1 | B->X | fall | slow_1p35V_125C | 1.0322 | 1.0344 | -0.21% |
| sg13g2_or2_1 | B->X | fall | typ_1p50V_25C | 0.7133 | 0.7161 | -0.39% |
| sg13g2_or2_2 | A->X | rise | fast_1p32V_m40C | 0.6947 | 0.6958 | -0.16% |
| sg13g2_or2_2 | A->X | rise | fast_1p65V_m40C | 0.4932 | 0.4919 | +0.28% |
| sg13g2_or2_2 | A->X | rise | slow_1p08V_125C | 1.4657 | 1.4426 | +1.61% |
| sg13g2_or2_2 | A->X | rise | slow_1p35V_125C | 0.9915 | 0.9932 | -0.17% |
| sg13g2_or2_2 | A->X | rise | typ_1p50V_25C | 0.6845 | 0.6935 | -1.30% |
| sg13g2_or2_2 | A->X | fall | fast_1p32V_m40C | 0.6831 | 0.6862 | -0.45% |
| sg13g2_or2_2 | A->X | fall | fast_1p65V_m40C | 0.4907 | 0.4975 | -1.35% |
| sg13g2_or2_2 | A->X | fall | slow_1p08V_125C | 1.4991 | 1.4856 | +0.91% |
| sg13g2_or2_2 | A->X | fall | slow_1p35V_125C | 1.0066 | 1.0102 | -0.35% |
| sg13g2_or2_2 | A->X | fall | typ_1p50V_25C | 0.6864 | 0.6917 | -0.77% |
| sg13g2_or2_2 | B->X | rise | fast_1p32V_m40C | 0.6906 | 0.6894 | +0.17% |
| sg13g2_or2_2 | B->X | rise | fast_1p65V_m40C | 0.4846 | 0.4798 | +1.00% |
| sg13g2_or2_2 | B->X | rise | slow_1p08V_125C | 1.4734 | 1.4513 | +1.53% |
| sg13g2_or2_2 | B->X | rise | slow_1p35V_125C | 0.9914 | 0.9889 | +0.25% |
| sg13g2_or2_2 | B->X | rise | typ_1p50V_25C | 0.6801 | 0.6858 | -0.84% |
| sg13g2_or2_2 | B->X | fall | fast_1p32V_m40C | 0.7004 | 0.7051 | -0.66% |
| sg13g2_or2_2 | B->X | fall | fast_1p65V_m40C | 0.5235 | 0.5323 | -1.66% |
| sg13g2_or2_2 | B->X | fall | slow_1p08V_125C | 1.4770 | 1.4559 | +1.45% |
| sg13g2_or2_2 | B->X | fall | slow_1p35V_125C | 1.0203 | 1.0244 | -0.40% |
| sg13g2_or2_2 | B->X | fall | typ_1p50V_25C | 0.7151 | 0.7221 | -0.96% |
| sg13g2_or3_1 | A->X | rise | fast_1p32V_m40C | 0.6907 | 0.6932 | -0.36% |
| sg13g2_or3_1 | A->X | rise | fast_1p65V_m40C | 0.4904 | 0.4903 | +0.02% |
| sg13g2_or3_1 | A->X | rise | slow_1p08V_125C | 1.4746 | 1.4479 | +1.84% |
| sg13g2_or3_1 | A->X | rise | slow_1p35V_125C | 0.9973 | 0.9985 | -0.11% |
| sg13g2_or3_1 | A->X | rise | typ_1p50V_25C | 0.6849 | 0.6943 | -1.36% |
| sg13g2_or3_1 | A->X | fall | fast_1p32V_m40C | 0.6607 | 0.6609 | -0.02% |
| sg13g2_or3_1 | A->X | fall | fast_1p65V_m40C | 0.4635 | 0.4639 | -0.09% |
| sg13g2_or3_1 | A->X | fall | slow_1p08V_125C | 1.5343 | 1.5206 | +0.90% |
| sg13g2_or3_1 | A->X | fall | slow_1p35V_125C | 1.0066 | 1.0082 | -0.15% |
| sg13g2_or3_1 | A->X | fall | typ_1p50V_25C | 0.6650 | 0.6670 | -0.30% |
| sg13g2_or3_1 | B->X | rise | fast_1p32V_m40C | 0.6849 | 0.6864 | -0.21% |
| sg13g2_or3_1 | B->X | rise | fast_1p65V_m40C | 0.4806 | 0.4783 | +0.48% |
| sg13g2_or3_1 | B->X | rise | slow_1p08V_125C | 1.4809 | 1.4572 | +1.63% |
| sg13g2_or3_1 | B->X | rise | slow_1p35V_125C | 0.9959 | 0.9955 | +0.04% |
| sg13g2_or3_1 | B->X | rise | typ_1p50V_25C | 0.6788 | 0.6872 | -1.22% |
| sg13g2_or3_1 | B->X | fall | fast_1p32V_m40C | 0.6736 | 0.6758 | -0.31% |
| sg13g2_or3_1 | B->X | fall | fast_1p65V_m40C | 0.4945 | 0.4989 | -0.88% |
| sg13g2_or3_1 | B->X | fall | slow_1p08V_125C | 1.5189 | 1.5018 | +1.14% |
| sg13g2_or3_1 | B->X | fall | slow_1p35V_125C | 1.0152 | 1.0167 | -0.14% |
| sg13g2_or3_1 | B->X | fall | typ_1p50V_25C | 0.6880 | 0.6916 | -0.53% |
| sg13g2_or3_1 | C->X | rise | fast_1p32V_m40C | 0.6783 | 0.6775 | +0.11% |
| sg13g2_or3_1 | C->X | rise | fast_1p65V_m40C | 0.4705 | 0.4643 | +1.33% |
| sg13g2_or3_1 | C->X | rise | slow_1p08V_125C | 1.4953 | 1.4706 | +1.68% |
| sg13g2_or3_1 | C->X | rise | slow_1p35V_125C | 0.9951 | 0.9910 | +0.41% |
| sg13g2_or3_1 | C->X | rise | typ_1p50V_25C | 0.6746 | 0.6778 | -0.48% |
| sg13g2_or3_1 | C->X | fall | fast_1p32V_m40C | 0.6886 | 0.6918 | -0.46% |
| sg13g2_or3_1 | C->X | fall | fast_1p65V_m40C | 0.5231 | 0.5283 | -0.98% |
| sg13g2_or3_1 | C->X | fall | slow_1p08V_125C | 1.5080 | 1.4843 | +1.60% |
| sg13g2_or3_1 | C->X | fall | slow_1p35V_125C | 1.0316 | 1.0336 | -0.19% |
| sg13g2_or3_1 | C->X | fall | typ_1p50V_25C | 0.7132 | 0.7188 | -0.78% |
| sg13g2_or3_2 | A->X | rise | fast_1p32V_m40C | 0.6997 | 0.7039 | -0.59% |
| sg13g2_or3_2 | A->X | rise | fast_1p65V_m40C | 0.4992 | 0.5018 | -0.51% |
| sg13g2_or3_2 | A->X | rise | slow_1p08V_125C | 1.4576 | 1.4319 | +1.80% |
| sg13g2_or3_2 | A->X | rise | slow_1p35V_125C | 0.9947 | 0.9989 | -0.42% |
| sg13g2_or3_2 | A->X | rise | typ_1p50V_25C | 0.6899 | 0.7020 | -1.73% |
| sg13g2_or3_2 | A->X | fall | fast_1p32V_m40C | 0.6659 | 0.6678 | -0.29% |
| sg13g2_or3_2 | A->X | fall | fast_1p65V_m40C | 0.4650 | 0.4678 | -0.62% |
| sg13g2_or3_2 | A->X | fall | slow_1p08V_125C | 1.5199 | 1.5103 | +0.64% |
| sg13g2_or3_2 | A->X | fall | slow_1p35V_125C | 1.0000 | 1.0028 | -0.28% |
| sg13g2_or3_2 | A->X | fall | typ_1p50V_25C | 0.6680 | 0.6720 | -0.59% |
| sg13g2_or3_2 | B->X | rise | fast_1p32V_m40C | 0.6955 | 0.6984 | -0.42% |
| sg13g2_or3_2 | B->X | rise | fast_1p65V_m40C | 0.4917 | 0.4918 | -0.01% |
| sg13g2_or3_2 | B->X | rise | slow_1p08V_125C | 1.4618 | 1.4385 | +1.62% |
| sg13g2_or3_2 | B->X | rise | slow_1p35V_125C | 0.9922 | 0.9958 | -0.36% |
| sg13g2_or3_2 | B->X | rise | typ_1p50V_25C | 0.6849 | 0.6958 | -1.57% |
| sg13g2_or3_2 | B->X | fall | fast_1p32V_m40C | 0.6801 | 0.6849 | -0.69% |
| sg13g2_or3_2 | B->X | fall | fast_1p65V_m40C | 0.4938 | 0.5023 | -1.70% |
| sg13g2_or3_2 | B->X | fall | slow_1p08V_125C | 1.4991 | 1.4879 | +0.75% |
| sg13g2_or3_2 | B->X | fall | slow_1p35V_125C | 1.0072 | 1.0105 | -0.32% |
| sg13g2_or3_2 | B->X | fall | typ_1p50V_25C | 0.6895 | 0.6968 | -1.05% |
| sg13g2_or3_2 | C->X | rise | fast_1p32V_m40C | 0.6917 | 0.6915 | +0.03% |
| sg13g2_or3_2 | C->X | rise | fast_1p65V_m40C | 0.4838 | 0.4802 | +0.74% |
| sg13g2_or3_2 | C->X | rise | slow_1p08V_125C | 1.4708 | 1.4479 | +1.58% |
| sg13g2_or3_2 | C->X | rise | slow_1p35V_125C | 0.9912 | 0.9910 | +0.01% |
| sg13g2_or3_2 | C->X | rise | typ_1p50V_25C | 0.6811 | 0.6877 | -0.96% |
| sg13g2_or3_2 | C->X | fall | fast_1p32V_m40C | 0.6944 | 0.7023 | -1.13% |
| sg13g2_or3_2 | C->X | fall | fast_1p65V_m40C | 0.5184 | 0.5318 | -2.51% |
| sg13g2_or3_2 | C->X | fall | slow_1p08V_125C | 1.4823 | 1.4628 | +1.33% |
| sg13g2_or3_2 | C->X | fall | slow_1p35V_125C | 1.0197 | 1.0238 | -0.41% |
| sg13g2_or3_2 | C->X | fall | typ_1p50V_25C | 0.7120 | 0.7232 | -1.55% |
| sg13g2_or4_1 | A->X | rise | fast_1p32V_m40C | 0.6935 | 0.6978 | -0.61% |
| sg13g2_or4_1 | A->X | rise | fast_1p65V_m40C | 0.4885 | 0.4910 | -0.51% |
| sg13g2_or4_1 | A->X | rise | slow_1p08V_125C | 1.4649 | 1.4404 | +1.70% |
| sg13g2_or4_1 | A->X | rise | slow_1p35V_125C | 0.9952 | 1.0004 | -0.52% |
| sg13g2_or4_1 | A->X | rise | typ_1p50V_25C | 0.6844 | 0.6971 | -1.81% |
| sg13g2_or4_1 | A->X | fall | fast_1p32V_m40C | 0.6534 | 0.6528 | +0.08% |
| sg13g2_or4_1 | A->X | fall | fast_1p65V_m40C | 0.4476 | 0.4457 | +0.42% |
| sg13g2_or4_1 | A->X | fall | slow_1p08V_125C | 1.5321 | 1.5296 | +0.17% |
| sg13g2_or4_1 | A->X | fall | slow_1p35V_125C | 0.9976 | 1.0022 | -0.46% |
| sg13g2_or4_1 | A->X | fall | typ_1p50V_25C | 0.6560 | 0.6592 | -0.48% |
| sg13g2_or4_1 | B->X | rise | fast_1p32V_m40C | 0.6909 | 0.6928 | -0.26% |
| sg13g2_or4_1 | B->X | rise | fast_1p65V_m40C | 0.4828 | 0.4826 | +0.05% |
| sg13g2_or4_1 | B->X | rise | slow_1p08V_125C | 1.4719 | 1.4465 | +1.76% |
| sg13g2_or4_1 | B->X | rise | slow_1p35V_125C | 0.9961 | 0.9988 | -0.27% |
| sg13g2_or4_1 | B->X | rise | typ_1p50V_25C | 0.6820 | 0.6923 | -1.48% |
| sg13g2_or4_1 | B->X | fall | fast_1p32V_m40C | 0.6618 | 0.6631 | -0.19% |
| sg13g2_or4_1 | B->X | fall | fast_1p65V_m40C | 0.4708 | 0.4718 | -0.23% |
| sg13g2_or4_1 | B->X | fall | slow_1p08V_125C | 1.5223 | 1.5192 | +0.20% |
| sg13g2_or4_1 | B->X | fall | slow_1p35V_125C | 1.0027 | 1.0075 | -0.48% |
| sg13g2_or4_1 | B->X | fall | typ_1p50V_25C | 0.6707 | 0.6746 | -0.58% |
| sg13g2_or4_1 | C->X | rise | fast_1p32V_m40C | 0.6854 | 0.6860 | -0.09% |
| sg13g2_or4_1 | C->X | rise | fast_1p65V_m40C | 0.4747 | 0.4717 | +0.64% |
| sg13g2_or4_1 | C->X | rise | slow_1p08V_125C | 1.4806 | 1.4552 | +1.75% |
| sg13g2_or4_1 | C->X | rise | slow_1p35V_125C | 0.9952 | 0.9957 | -0.06% |
| sg13g2_or4_1 | C->X | rise | typ_1p50V_25C | 0.6771 | 0.6853 | -1.19% |
| sg13g2_or4_1 | C->X | fall | fast_1p32V_m40C | 0.6742 | 0.6770 | -0.41% |
| sg13g2_or4_1 | C->X | fall | fast_1p65V_m40C | 0.4994 | 0.5028 | -0.68% |
| sg13g2_or4_1 | C->X | fall | slow_1p08V_125C | 1.5117 | 1.5049 | +0.45% |
| sg13g2_or4_1 | C->X | fall | slow_1p35V_125C | 1.0105 | 1.0144 | -0.39% |
| sg13g2_or4_1 | C->X | fall | typ_1p50V_25C | 0.6902 | 0.6954 | -0.76% |
| sg13g2_or4_1 | D->X | rise | fast_1p32V_m40C | 0.6771 | 0.6773 | -0.02% |
| sg13g2_or4_1 | D->X | rise | fast_1p65V_m40C | 0.4635 | 0.4582 | +1.17% |
| sg13g2_or4_1 | D->X | rise | slow_1p08V_125C | 1.4906 | 1.4679 | +1.55% |
| sg13g2_or4_1 | D->X | rise | slow_1p35V_125C | 0.9927 | 0.9912 | +0.15% |
| sg13g2_or4_1 | D->X | rise | typ_1p50V_25C | 0.6705 | 0.6759 | -0.80% |
| sg13g2_or4_1 | D->X | fall | fast_1p32V_m40C | 0.6894 | 0.6944 | -0.73% |
| sg13g2_or4_1 | D->X | fall | fast_1p65V_m40C | 0.5253 | 0.5311 | -1.09% |
| sg13g2_or4_1 | D->X | fall | slow_1p08V_125C | 1.5002 | 1.4833 | +1.14% |
| sg13g2_or4_1 | D->X | fall | slow_1p35V_125C | 1.0255 | 1.0306 | -0.49% |
| sg13g2_or4_1 | D->X | fall | typ_1p50V_25C | 0.7130 | 0.7222 | -1.27% |
| sg13g2_or4_2 | A->X | rise | fast_1p32V_m40C | 0.7022 | 0.7077 | -0.79% |
| sg13g2_or4_2 | A->X | rise | fast_1p65V_m40C | 0.4989 | 0.5030 | -0.81% |
| sg13g2_or4_2 | A->X | rise | slow_1p08V_125C | 1.4521 | 1.4265 | +1.79% |
| sg13g2_or4_2 | A->X | rise | slow_1p35V_125C | 0.9957 | 1.0014 | -0.56% |
| sg13g2_or4_2 | A->X | rise | typ_1p50V_25C | 0.6903 | 0.7049 | -2.08% |
| sg13g2_or4_2 | A->X | fall | fast_1p32V_m40C | 0.6569 | 0.6564 | +0.07% |
| sg13g2_or4_2 | A->X | fall | fast_1p65V_m40C | 0.4496 | 0.4487 | +0.20% |
| sg13g2_or4_2 | A->X | fall | slow_1p08V_125C | 1.5258 | 1.5237 | +0.14% |
| sg13g2_or4_2 | A->X | fall | slow_1p35V_125C | 0.9920 | 0.9966 | -0.45% |
| sg13g2_or4_2 | A->X | fall | typ_1p50V_25C | 0.6591 | 0.6618 | -0.41% |
| sg13g2_or4_2 | B->X | rise | fast_1p32V_m40C | 0.6994 | 0.7035 | -0.59% |
| sg13g2_or4_2 | B->X | rise | fast_1p65V_m40C | 0.4934 | 0.4958 | -0.47% |
| sg13g2_or4_2 | B->X | rise | slow_1p08V_125C | 1.4548 | 1.4309 | +1.67% |
| sg13g2_or4_2 | B->X | rise | slow_1p35V_125C | 0.9942 | 0.9995 | -0.53% |
| sg13g2_or4_2 | B->X | rise | typ_1p50V_25C | 0.6871 | 0.7006 | -1.94% |
| sg13g2_or4_2 | B->X | fall | fast_1p32V_m40C | 0.6674 | 0.6674 | +0.00% |
| sg13g2_or4_2 | B->X | fall | fast_1p65V_m40C | 0.4705 | 0.4739 | -0.71% |
| sg13g2_or4_2 | B->X | fall | slow_1p08V_125C | 1.5145 | 1.5135 | +0.07% |
| sg13g2_or4_2 | B->X | fall | slow_1p35V_125C | 0.9967 | 1.0015 | -0.48% |
| sg13g2_or4_2 | B->X | fall | typ_1p50V_25C | 0.6734 | 0.6771 | -0.54% |
| sg13g2_or4_2 | C->X | rise | fast_1p32V_m40C | 0.6944 | 0.6982 | -0.54% |
| sg13g2_or4_2 | C->X | rise | fast_1p65V_m40C | 0.4862 | 0.4866 | -0.09% |
| sg13g2_or4_2 | C->X | rise | slow_1p08V_125C | 1.4603 | 1.4373 | +1.60% |
| sg13g2_or4_2 | C->X | rise | slow_1p35V_125C | 0.9909 | 0.9964 | -0.55% |
| sg13g2_or4_2 | C->X | rise | typ_1p50V_25C | 0.6829 | 0.6946 | -1.68% |
| sg13g2_or4_2 | C->X | fall | fast_1p32V_m40C | 0.6799 | 0.6827 | -0.40% |
| sg13g2_or4_2 | C->X | fall | fast_1p65V_m40C | 0.4974 | 0.5042 | -1.33% |
| sg13g2_or4_2 | C->X | fall | slow_1p08V_125C | 1.4982 | 1.4978 | +0.02% |
| sg13g2_or4_2 | C->X | fall | slow_1p35V_125C | 1.0026 | 1.0076 | -0.49% |
| sg13g2_or4_2 | C->X | fall | typ_1p50V_25C | 0.6912 | 0.6976 | -0.91% |
| sg13g2_or4_2 | D->X | rise | fast_1p32V_m40C | 0.6912 | 0.6914 | -0.03% |
| sg13g2_or4_2 | D->X | rise | fast_1p65V_m40C | 0.4794 | 0.4755 | +0.81% |
| sg13g2_or4_2 | D->X | rise | slow_1p08V_125C | 1.4665 | 1.4461 | +1.41% |
| sg13g2_or4_2 | D->X | rise | slow_1p35V_125C | 0.9903 | 0.9917 | -0.14% |
| sg13g2_or4_2 | D->X | rise | typ_1p50V_25C | 0.6796 | 0.6867 | -1.03% |
| sg13g2_or4_2 | D->X | fall | fast_1p32V_m40C | 0.6933 | 0.7013 | -1.15% |
| sg13g2_or4_2 | D->X | fall | fast_1p65V_m40C | 0.5206 | 0.5328 | -2.29% |
| sg13g2_or4_2 | D->X | fall | slow_1p08V_125C | 1.4813 | 1.4728 | +0.58% |
| sg13g2_or4_2 | D->X | fall | slow_1p35V_125C | 1.0143 | 1.0206 | -0.62% |
| sg13g2_or4_2 | D->X | fall | typ_1p50V_25C | 0.7108 | 0.7235 | -1.76% |
| sg13g2_xor2_1 | A->X | rise | fast_1p32V_m40C | 0.6851 | 0.6633 | +3.28% |
| sg13g2_xor2_1 | A->X | rise | fast_1p65V_m40C | 0.4951 | 0.4881 | +1.44% |
| sg13g2_xor2_1 | A->X | rise | slow_1p08V_125C | 1.4662 | 1.5097 | -2.88% |
| sg13g2_xor2_1 | A->X | rise | slow_1p35V_125C | 0.9982 | 1.0039 | -0.56% |
| sg13g2_xor2_1 | A->X | rise | typ_1p50V_25C | 0.7065 | 0.6919 | +2.11% |
| sg13g2_xor2_1 | A->X | fall | fast_1p32V_m40C | 0.7379 | 0.7413 | -0.46% |
| sg13g2_xor2_1 | A->X | fall | fast_1p65V_m40C | 0.5256 | 0.5379 | -2.28% |
| sg13g2_xor2_1 | A->X | fall | slow_1p08V_125C | 1.4710 | 1.4900 | -1.27% |
| sg13g2_xor2_1 | A->X | fall | slow_1p35V_125C | 0.9956 | 1.0027 | -0.72% |
| sg13g2_xor2_1 | A->X | fall | typ_1p50V_25C | 0.6912 | 0.7035 | -1.75% |
| sg13g2_xor2_1 | B->X | rise | fast_1p32V_m40C | 0.6842 | 0.6702 | +2.09% |
| sg13g2_xor2_1 | B->X | rise | fast_1p65V_m40C | 0.4931 | 0.4925 | +0.13% |
| sg13g2_xor2_1 | B->X | rise | slow_1p08V_125C | 1.4685 | 1.5209 | -3.44% |
| sg13g2_xor2_1 | B->X | rise | slow_1p35V_125C | 0.9983 | 1.0025 | -0.42% |
| sg13g2_xor2_1 | B->X | rise | typ_1p50V_25C | 0.7055 | 0.6982 | +1.05% |
| sg13g2_xor2_1 | B->X | fall | fast_1p32V_m40C | 0.7650 | 0.7647 | +0.03% |
| sg13g2_xor2_1 | B->X | fall | fast_1p65V_m40C | 0.5722 | 0.5889 | -2.84% |
| sg13g2_xor2_1 | B->X | fall | slow_1p08V_125C | 1.4309 | 1.4635 | -2.23% |
| sg13g2_xor2_1 | B->X | fall | slow_1p35V_125C | 0.9987 | 1.0070 | -0.82% |
| sg13g2_xor2_1 | B->X | fall | typ_1p50V_25C | 0.7206 | 0.7307 | -1.39% |
| sg13g2_mux2_2 | A0->X | rise | fast_1p32V_m40C | 0.6953 | 0.7048 | -1.36% |
| sg13g2_mux2_2 | A0->X | rise | fast_1p65V_m40C | 0.5025 | 0.5060 | -0.69% |
| sg13g2_mux2_2 | A0->X | rise | slow_1p08V_125C | 1.4691 | 1.4473 | +1.50% |
| sg13g2_mux2_2 | A0->X | rise | slow_1p35V_125C | 0.9790 | 0.9925 | -1.36% |
| sg13g2_mux2_2 | A0->X | rise | typ_1p50V_25C | 0.6797 | 0.6964 | -2.39% |
| sg13g2_mux2_2 | A0->X | fall | fast_1p32V_m40C | 0.6998 | 0.7062 | -0.91% |
| sg13g2_mux2_2 | A0->X | fall | fast_1p65V_m40C | 0.5203 | 0.5304 | -1.91% |
| sg13g2_mux2_2 | A0->X | fall | slow_1p08V_125C | 1.4730 | 1.4561 | +1.16% |
| sg13g2_mux2_2 | A0->X | fall | slow_1p35V_125C | 1.0200 | 1.0252 | -0.51% |
| sg13g2_mux2_2 | A0->X | fall | typ_1p50V_25C | 0.7142 | 0.7242 | -1.38% |
| sg13g2_mux2_2 | A1->X | rise | fast_1p32V_m40C | 0.7019 | 0.7049 | -0.43% |
| sg13g2_mux2_2 | A1->X | rise | fast_1p65V_m40C | 0.5070 | 0.5060 | +0.19% |
| sg13g2_mux2_2 | A1->X | rise | slow_1p08V_125C | 1.4753 | 1.4471 | +1.95% |
| sg13g2_mux2_2 | A1->X | rise | slow_1p35V_125C | 0.9902 | 0.9926 | -0.24% |
| sg13g2_mux2_2 | A1->X | rise | typ_1p50V_25C | 0.6867 | 0.6964 | -1.40% |
| sg13g2_mux2_2 | A1->X | fall | fast_1p32V_m40C | 0.6994 | 0.7062 | -0.96% |
| sg13g2_mux2_2 | A1->X | fall | fast_1p65V_m40C | 0.5203 | 0.5304 | -1.91% |
| sg13g2_mux2_2 | A1->X | fall | slow_1p08V_125C | 1.4741 | 1.4561 | +1.24% |
| sg13g2_mux2_2 | A1->X | fall | slow_1p35V_125C | 1.0201 | 1.0252 | -0.50% |
| sg13g2_mux2_2 | A1->X | fall | typ_1p50V_25C | 0.7140 | 0.7242 | -1.41% |
| sg13g2_mux2_2 | S->X | rise | fast_1p32V_m40C | 0.6880 | 0.6689 | +2.85% |
| sg13g2_mux2_2 | S->X | rise | fast_1p65V_m40C | 0.4828 | 0.4814 | +0.28% |
| sg13g2_mux2_2 | S->X | rise | slow_1p08V_125C | 1.4831 | 1.5132 | -1.99% |
| sg13g2_mux2_2 | S->X | rise | slow_1p35V_125C | 0.9831 | 1.0030 | -1.98% |
| sg13g2_mux2_2 | S->X | rise | typ_1p50V_25C | 0.6722 | 0.6869 | -2.13% |
| sg13g2_mux2_2 | S->X | fall | fast_1p32V_m40C | 0.6854 | 0.6775 | +1.16% |
| sg13g2_mux2_2 | S->X | fall | fast_1p65V_m40C | 0.4957 | 0.4800 | +3.26% |
| sg13g2_mux2_2 | S->X | fall | slow_1p08V_125C | 1.4973 | 1.5297 | -2.11% |
| sg13g2_mux2_2 | S->X | fall | slow_1p35V_125C | 1.0108 | 1.0164 | -0.55% |
| sg13g2_mux2_2 | S->X | fall | typ_1p50V_25C | 0.6913 | 0.6769 | +2.12% |

## 4. Temperature-inversion supply

The slope d(125 C) - d(-40 C) of each arc and edge is taken at the typical process at 18 supplies from 1.65 V down to 0.8 V in 17 equal steps, from this project's own decks (templates/sens.sp, one a cell and temperature). The inversion supply is where the slope changes sign, by linear interpolation between the two supplies around it. A negative slope means the arc is faster hot.

| cell | arc | edge | slope_at_top_ps | slope_at_bottom_ps | inversion_supply_V |
|---|---|---|---:|---:|---:|
| sg13g2_and2_1 | A->X | rise | +25.80 | -186.49 | 1.203 |
| sg13g2_and2_1 | A->X | fall | +23.56 | -188.85 | 1.209 |
| sg13g2_and2_1 | B->X | rise | +21.83 | -197.08 | 1.268 |
| sg13g2_and2_1 | B->X | fall | +25.30 | -186.28 | 1.197 |
| sg13g2_and2_2 | A->X | rise | +26.57 | -207.52 | 1.200 |
| sg13g2_and2_2 | A->X | fall | +23.15 | -195.54 | 1.216 |
| sg13g2_and2_2 | B->X | rise | +22.60 | -217.99 | 1.257 |
| sg13g2_and2_2 | B->X | fall | +24.80 | -195.00 | 1.199 |
| sg13g2_and3_1 | A->X | rise | +31.89 | -227.34 | 1.170 |
| sg13g2_and3_1 | A->X | fall | +21.39 | -189.91 | 1.217 |
| sg13g2_and3_1 | B->X | rise | +29.07 | -242.66 | 1.221 |
| sg13g2_and3_1 | B->X | fall | +22.88 | -188.27 | 1.202 |
| sg13g2_and3_1 | C->X | rise | +24.99 | -251.25 | 1.263 |
| sg13g2_and3_1 | C->X | fall | +24.34 | -188.07 | 1.191 |
| sg13g2_and3_2 | A->X | rise | +33.25 | -261.57 | 1.161 |
| sg13g2_and3_2 | A->X | fall | +21.39 | -198.25 | 1.219 |
| sg13g2_and3_2 | B->X | rise | +30.44 | -275.71 | 1.203 |
| sg13g2_and3_2 | B->X | fall | +22.80 | -198.04 | 1.201 |
| sg13g2_and3_2 | C->X | rise | +26.74 | -284.35 | 1.239 |
| sg13g2_and3_2 | C->X | fall | +24.16 | -198.44 | 1.189 |
| sg13g2_and4_1 | A->X | rise | +37.50 | -275.98 | 1.143 |
| sg13g2_and4_1 | A->X | fall | +19.92 | -191.66 | 1.222 |
| sg13g2_and4_1 | B->X | rise | +35.41 | -295.95 | 1.186 |
| sg13g2_and4_1 | B->X | fall | +21.23 | -190.71 | 1.205 |
| sg13g2_and4_1 | C->X | rise | +32.10 | -308.41 | 1.214 |
| sg13g2_and4_1 | C->X | fall | +22.45 | -190.86 | 1.192 |
| sg13g2_and4_1 | D->X | rise | +28.64 | -314.94 | 1.239 |
| sg13g2_and4_1 | D->X | fall | +23.47 | -191.56 | 1.184 |
| sg13g2_and4_2 | A->X | rise | +39.29 | -322.15 | 1.136 |
| sg13g2_and4_2 | A->X | fall | +20.20 | -201.14 | 1.220 |
| sg13g2_and4_2 | B->X | rise | +37.32 | -340.89 | 1.170 |
| sg13g2_and4_2 | B->X | fall | +21.47 | -201.14 | 1.201 |
| sg13g2_and4_2 | C->X | rise | +34.43 | -353.36 | 1.193 |
| sg13g2_and4_2 | C->X | fall | +22.63 | -201.65 | 1.189 |
| sg13g2_and4_2 | D->X | rise | +31.50 | -359.89 | 1.214 |
| sg13g2_and4_2 | D->X | fall | +23.60 | -202.49 | 1.180 |
| sg13g2_or2_1 | A->X | rise | +18.99 | -159.50 | 1.243 |
| sg13g2_or2_1 | A->X | fall | +27.66 | -237.32 | 1.257 |
| sg13g2_or2_1 | B->X | rise | +16.47 | -162.23 | 1.259 |
| sg13g2_or2_1 | B->X | fall | +31.22 | -223.47 | 1.188 |
| sg13g2_or2_2 | A->X | rise | +19.67 | -169.07 | 1.237 |
| sg13g2_or2_2 | A->X | fall | +27.52 | -264.60 | 1.256 |
| sg13g2_or2_2 | B->X | rise | +17.37 | -169.35 | 1.258 |
| sg13g2_or2_2 | B->X | fall | +30.70 | -250.99 | 1.191 |
| sg13g2_or3_1 | A->X | rise | +19.85 | -162.37 | 1.220 |
| sg13g2_or3_1 | A->X | fall | +28.62 | -285.49 | 1.282 |
| sg13g2_or3_1 | B->X | rise | +18.16 | -162.08 | 1.234 |
| sg13g2_or3_1 | B->X | fall | +31.76 | -277.24 | 1.247 |
| sg13g2_or3_1 | C->X | rise | +16.06 | -163.48 | 1.254 |
| sg13g2_or3_1 | C->X | fall | +34.50 | -257.70 | 1.179 |
| sg13g2_or3_2 | A->X | rise | +20.80 | -173.84 | 1.209 |
| sg13g2_or3_2 | A->X | fall | +29.25 | -321.60 | 1.275 |
| sg13g2_or3_2 | B->X | rise | +19.19 | -172.95 | 1.225 |
| sg13g2_or3_2 | B->X | fall | +31.88 | -313.30 | 1.243 |
| sg13g2_or3_2 | C->X | rise | +17.19 | -172.56 | 1.249 |
| sg13g2_or3_2 | C->X | fall | +34.31 | -294.69 | 1.182 |
| sg13g2_or4_1 | A->X | rise | +18.80 | -166.20 | 1.213 |
| sg13g2_or4_1 | A->X | fall | +30.36 | -356.97 | 1.285 |
| sg13g2_or4_1 | B->X | rise | +17.98 | -165.19 | 1.222 |
| sg13g2_or4_1 | B->X | fall | +33.17 | -349.40 | 1.266 |
| sg13g2_or4_1 | C->X | rise | +16.66 | -164.51 | 1.238 |
| sg13g2_or4_1 | C->X | fall | +36.35 | -335.15 | 1.237 |
| sg13g2_or4_1 | D->X | rise | +14.88 | -165.06 | 1.261 |
| sg13g2_or4_1 | D->X | fall | +38.48 | -308.75 | 1.170 |
| sg13g2_or4_2 | A->X | rise | +20.09 | -178.07 | 1.197 |
| sg13g2_or4_2 | A->X | fall | +31.79 | -407.06 | 1.278 |
| sg13g2_or4_2 | B->X | rise | +19.26 | -176.83 | 1.208 |
| sg13g2_or4_2 | B->X | fall | +34.08 | -399.50 | 1.261 |
| sg13g2_or4_2 | C->X | rise | +17.95 | -175.77 | 1.226 |
| sg13g2_or4_2 | C->X | fall | +36.66 | -385.23 | 1.235 |
| sg13g2_or4_2 | D->X | rise | +16.21 | -175.12 | 1.250 |
| sg13g2_or4_2 | D->X | fall | +38.43 | -359.96 | 1.177 |
| sg13g2_xor2_1 | A->X | rise | +26.00 | -327.64 | 1.178 |
| sg13g2_xor2_1 | A->X | fall | +25.19 | -324.33 | 1.146 |
| sg13g2_xor2_1 | B->X | rise | +25.01 | -331.17 | 1.186 |
| sg13g2_xor2_1 | B->X | fall | +26.97 | -316.72 | 1.124 |
| sg13g2_mux2_2 | A0->X | rise | +24.79 | -211.81 | 1.184 |
| sg13g2_mux2_2 | A0->X | fall | +31.29 | -264.39 | 1.179 |
| sg13g2_mux2_2 | A1->X | rise | +24.77 | -212.71 | 1.184 |
| sg13g2_mux2_2 | A1->X | fall | +31.29 | -264.38 | 1.179 |
| sg13g2_mux2_2 | S->X | rise | +31.62 | -245.64 | 1.183 |
| sg13g2_mux2_2 | S->X | fall | +30.63 | -283.73 | 1.192 |

## 5. Kit tables against ngspice

Each histogram holds, at one shipped corner, the kit's cell_rise and cell_fall in its group without `when` against ngspice's greatest over side states, at every index point of the kit's tables of the cells' arcs, as (kit - ngspice) / ngspice. It is a finding, not a gate: signoff's reference check judges the written libraries.

```
fast_1p32V_m40C: 4018 entries, median +1.39%
   < -25%     19 #
 -25..-20%      3 #
 -20..-15%      4 #
 -15..-10%      5 #
 -10.. -5%     34 #
  -5.. +0%   1095 #################
  +0.. +5%   2451 #####################################
  +5..+10%    373 ######
 +10..+15%     32 #
 +15..+20%      2 #
 +20..+25%      0 
  >= +25%      0 
```

```
fast_1p65V_m40C: 4018 entries, median +1.37%
   < -25%     27 #
 -25..-20%      0 
 -20..-15%      3 #
 -15..-10%      4 #
 -10.. -5%     42 #
  -5.. +0%   1003 ###############
  +0.. +5%   2553 #######################################
  +5..+10%    332 #####
 +10..+15%     33 #
 +15..+20%      3 #
 +20..+25%      6 #
  >= +25%     12 #
```

```
slow_1p08V_125C: 4018 entries, median +1.62%
   < -25%     15 #
 -25..-20%      7 #
 -20..-15%      6 #
 -15..-10%      9 #
 -10.. -5%     31 #
  -5.. +0%    898 ##############
  +0.. +5%   2490 ######################################
  +5..+10%    480 ########
 +10..+15%     75 ##
 +15..+20%      7 #
 +20..+25%      0 
  >= +25%      0 
```

```
slow_1p35V_125C: 4018 entries, median +1.28%
   < -25%     24 #
 -25..-20%      3 #
 -20..-15%      3 #
 -15..-10%      7 #
 -10.. -5%     38 #
  -5.. +0%   1012 ################
  +0.. +5%   2561 #######################################
  +5..+10%    337 ######
 +10..+15%     33 #
 +15..+20%      0 
 +20..+25%      0 
  >= +25%      0 
```

```
typ_1p20V_25C: 4018 entries, median +1.68%
   < -25%     19 #
 -25..-20%      4 #
 -20..-15%      6 #
 -15..-10%      6 #
 -10.. -5%     30 #
  -5.. +0%    924 ##############
  +0.. +5%   2558 #######################################
  +5..+10%    417 #######
 +10..+15%     48 #
 +15..+20%      6 #
 +20..+25%      0 
  >= +25%      0 
```

```
typ_1p50V_25C: 4018 entries, median +0.91%
   < -25%     26 #
 -25..-20%      2 #
 -20..-15%      1 #
 -15..-10%      8 #
 -10.. -5%     76 ##
  -5.. +0%   1269 ###################
  +0.. +5%   2360 ####################################
  +5..+10%    252 ####
 +10..+15%     22 #
 +15..+20%      2 #
 +20..+25%      0 
  >= +25%      0 
```

## 6. Extrapolation

No corner of this report lies beyond the models' range (-40 to 125 C, and LV supplies up to 1.65 V, SG13G2 Process Specification, sections 1.2 and 2.1).
