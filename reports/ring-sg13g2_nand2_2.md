# Ring oscillator: 21 stages of sg13g2_nand2_2

Made by `alvos ring -cell sg13g2_nand2_2 -stages 21 -corners {shipped mid typ_1p08V_25C typ_1p32V_25C typ_1p65V_25C} -report reports/ring-sg13g2_nand2_2.md` at 2026-12-23 10:09 UTC, 0 decks run and 70 found in the cache. Each stage drives the next through pin A with B=1. ngspice runs the closed ring (templates/ring.sp); OpenSTA times it opened into a chain (sta/ring.tcl) through the Liberty that ALVOS writes at the corner and, where the kit ships the corner, through the kit's own.

The differences are against ngspice's period. The ALVOS difference is split in two. The load part is the chain's period from the written tables at the Liberty pin capacitance, less the same at the ring's own charge per swing over the supply. The table part is the latter less 21 (tplh + tphl) of ngspice's stage.

## 1. Typical process, 25 C

The table gives the period at each supply.

| supply_V | ngspice_ns | ngspice_MHz | alvos_sta_ns | alvos_diff | kit_sta_ns | kit_diff | load_part | table_part |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.08 | 1.8056 | 553.8 | 1.8314 | +1.43% | not shipped | - | -0.02% | +1.47% |
| 1.2 | 1.4140 | 707.2 | 1.4475 | +2.37% | 1.5529 | +9.82% | -0.03% | +2.40% |
| 1.32 | 1.1658 | 857.8 | 1.1983 | +2.79% | not shipped | - | -0.03% | +2.82% |
| 1.35 | 1.1178 | 894.6 | 1.1492 | +2.81% | not shipped | - | -0.03% | +2.85% |
| 1.5 | 0.9327 | 1072.2 | 0.9619 | +3.13% | 1.0697 | +14.69% | -0.01% | +3.13% |
| 1.65 | 0.8083 | 1237.1 | 0.8401 | +3.92% | not shipped | - | -0.01% | +3.94% |

The table gives ngspice's stage figures and the driven input's capacitance: the ring's charge per swing over the supply, and the Liberty `rise_capacitance` and `fall_capacitance` of ALVOS and of the kit.

| supply_V | tplh_ps | tphl_ps | rise_transition_ps | fall_transition_ps | ring_cap_rise_fF | ring_cap_fall_fF | alvos_cap_rise_fF | alvos_cap_fall_fF | kit_cap_rise_fF | kit_cap_fall_fF |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.08 | 39.75 | 46.22 | 27.67 | 35.66 | 6.555 | 6.555 | 6.560 | 6.548 | - | - |
| 1.2 | 31.08 | 36.26 | 23.09 | 29.01 | 6.642 | 6.642 | 6.639 | 6.638 | 5.684 | 5.499 |
| 1.32 | 25.56 | 29.95 | 20.15 | 24.81 | 6.712 | 6.712 | 6.714 | 6.704 | - | - |
| 1.35 | 24.49 | 28.74 | 19.56 | 24.01 | 6.727 | 6.727 | 6.723 | 6.723 | - | - |
| 1.5 | 20.36 | 24.06 | 17.29 | 20.97 | 6.793 | 6.793 | 6.787 | 6.796 | 5.822 | 5.763 |
| 1.65 | 17.57 | 20.92 | 15.71 | 18.94 | 6.844 | 6.844 | 6.862 | 6.829 | - | - |

## 2. Slow process, 125 C

The table gives the period at each supply.

| supply_V | ngspice_ns | ngspice_MHz | alvos_sta_ns | alvos_diff | kit_sta_ns | kit_diff | load_part | table_part |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.08 | 2.2407 | 446.3 | 2.2773 | +1.63% | 2.4417 | +8.97% | -0.03% | +1.66% |
| 1.35 | 1.4094 | 709.5 | 1.4645 | +3.91% | 1.5618 | +10.82% | -0.02% | +3.92% |

The table gives ngspice's stage figures and the driven input's capacitance: the ring's charge per swing over the supply, and the Liberty `rise_capacitance` and `fall_capacitance` of ALVOS and of the kit.

| supply_V | tplh_ps | tphl_ps | rise_transition_ps | fall_transition_ps | ring_cap_rise_fF | ring_cap_fall_fF | alvos_cap_rise_fF | alvos_cap_fall_fF | kit_cap_rise_fF | kit_cap_fall_fF |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.08 | 49.41 | 57.29 | 34.80 | 45.14 | 6.263 | 6.263 | 6.259 | 6.259 | 5.380 | 5.154 |
| 1.35 | 30.72 | 36.39 | 24.60 | 30.77 | 6.432 | 6.432 | 6.439 | 6.425 | 5.532 | 5.402 |

## 3. Fast process, -40 C

The table gives the period at each supply.

| supply_V | ngspice_ns | ngspice_MHz | alvos_sta_ns | alvos_diff | kit_sta_ns | kit_diff | load_part | table_part |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.32 | 0.9584 | 1043.4 | 0.9795 | +2.20% | 1.0998 | +14.75% | -0.01% | +2.21% |
| 1.65 | 0.6666 | 1500.1 | 0.7032 | +5.49% | 0.8044 | +20.68% | +0.07% | +5.41% |

The table gives ngspice's stage figures and the driven input's capacitance: the ring's charge per swing over the supply, and the Liberty `rise_capacitance` and `fall_capacitance` of ALVOS and of the kit.

| supply_V | tplh_ps | tphl_ps | rise_transition_ps | fall_transition_ps | ring_cap_rise_fF | ring_cap_fall_fF | alvos_cap_rise_fF | alvos_cap_fall_fF | kit_cap_rise_fF | kit_cap_fall_fF |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.32 | 20.65 | 24.99 | 16.21 | 21.78 | 7.048 | 7.048 | 7.034 | 7.054 | 6.002 | 5.922 |
| 1.65 | 14.23 | 17.52 | 12.62 | 16.92 | 7.170 | 7.170 | 7.192 | 7.173 | 6.117 | 6.214 |
