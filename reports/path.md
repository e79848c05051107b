# Timed paths: chain.v

Made by `alvos path -netlist tests/cases/path/chain.v -spef tests/cases/path/chain.spef -corner {shipped mid} -report reports/path.md` at 2026-12-24 05:41 UTC, 0 decks run and 98 found in the cache. Each worst path of chain.v from an input port to an output port is timed in OpenSTA through the Liberty that ALVOS writes at the corner and, where the kit ships the corner, through the kit's own, without wires and with the wires of chain.spef. The same path, written by OpenSTA's write_path_spice, runs in ngspice.

## 1. Method

Each side input of a stage is a port set with `set_case_analysis` to the side state the ALVOS planner gives for the stage's arc and edges, the slowest where several give them. OpenSTA's delay calculator merges into an output pin the slews of timing edges that its own constants disable, so every such edge is also set with `set_disable_timing`. The plain_diff column times the path without that step.

write_path_spice's deck is edited in four places before it runs: its includes of OpenSTA's subcircuit stub and model file become the kit's netlist and the corner's model section, `.print` becomes one `.meas` crossing a path point at the library's thresholds, the links of nets without parasitics become 1 ohm in place of 1e-4 ohm, and a control block before `.end` runs the transient on one thread. Every point must move in ngspice as the STA path has it, else the path fails with its stage named.

The SDF is written with `write_sdf -digits 6` under plain case analysis and read back by a fresh OpenSTA; sdf_vs_plain is its arrival against the plain Liberty arrival (printed, not judged). Each IOPATH value must equal OpenSTA's delay of the same arc within 0.1%; the largest difference was 0.0000%.

## 2. Paths

The table gives each path's arrival and its difference against ngspice (bar 10% on alvos_diff), and the stage whose share differs most (OpenSTA/ngspice, from the previous stage's output to its own). The largest alvos_diff is 3.77%.

| corner | wires | launch | end | alvos_sta_ns | kit_sta_ns | ngspice_ns | alvos_diff | kit_diff | plain_diff | sdf_vs_plain | worst_stage |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| fast_1p32V_m40C | none | in rise | out fall | 0.2438 | 0.2353 | 0.2364 | +3.13% | -0.46% | +12.00% | -0.17% | s1 60.2/52.6 ps |
| fast_1p32V_m40C | none | in fall | out fall | 0.2694 | 0.2535 | 0.2616 | +2.99% | -3.08% | +4.76% | +1.30% | s1 62.3/54.5 ps |
| fast_1p32V_m40C | chain.spef | in rise | out fall | 0.3197 | 0.3211 | 0.3221 | -0.75% | -0.32% | +8.03% | +4.55% | s1 71.6/65.9 ps |
| fast_1p32V_m40C | chain.spef | in fall | out fall | 0.3806 | 0.3766 | 0.3834 | -0.71% | -1.76% | -0.18% | +0.00% | s5 61.5/67.8 ps |
| fast_1p65V_m40C | none | in rise | out fall | 0.1742 | 0.1695 | 0.1680 | +3.72% | +0.86% | +13.82% | -0.06% | s1 44.1/38.5 ps |
| fast_1p65V_m40C | none | in fall | out fall | 0.1948 | 0.1828 | 0.1878 | +3.73% | -2.63% | +6.96% | +0.91% | s1 47.3/41.3 ps |
| fast_1p65V_m40C | chain.spef | in rise | out fall | 0.2327 | 0.2304 | 0.2311 | +0.69% | -0.29% | +9.28% | +4.57% | s1 54.2/49.6 ps |
| fast_1p65V_m40C | chain.spef | in fall | out fall | 0.2759 | 0.2692 | 0.2747 | +0.44% | -2.02% | +1.50% | +0.00% | s1 58.5/53.7 ps |
| slow_1p08V_125C | none | in rise | out fall | 0.5146 | 0.5068 | 0.5085 | +1.20% | -0.33% | +8.21% | +0.63% | s1 95.7/83.9 ps |
| slow_1p08V_125C | none | in fall | out fall | 0.5770 | 0.5600 | 0.5703 | +1.17% | -1.80% | +1.21% | +1.19% | s5 115.7/128.6 ps |
| slow_1p08V_125C | chain.spef | in rise | out fall | 0.6986 | 0.7092 | 0.7161 | -2.45% | -0.96% | +6.33% | +6.43% | s5 144.1/158.3 ps |
| slow_1p08V_125C | chain.spef | in fall | out fall | 0.8547 | 0.8445 | 0.8720 | -1.98% | -3.15% | -1.98% | -0.00% | s5 151.5/168.0 ps |
| slow_1p35V_125C | none | in rise | out fall | 0.3435 | 0.3318 | 0.3341 | +2.83% | -0.70% | +10.36% | +0.05% | s1 73.5/64.1 ps |
| slow_1p35V_125C | none | in fall | out fall | 0.3854 | 0.3671 | 0.3751 | +2.75% | -2.12% | +3.17% | +0.24% | s1 78.6/69.3 ps |
| slow_1p35V_125C | chain.spef | in rise | out fall | 0.4639 | 0.4657 | 0.4681 | -0.89% | -0.49% | +7.68% | +6.37% | s1 89.5/82.2 ps |
| slow_1p35V_125C | chain.spef | in fall | out fall | 0.5622 | 0.5530 | 0.5650 | -0.49% | -2.12% | -0.41% | -0.00% | s1 96.6/88.8 ps |
| typ_1p20V_25C | none | in rise | out fall | 0.3414 | 0.3327 | 0.3353 | +1.80% | -0.79% | +9.71% | +0.15% | s1 75.3/66.2 ps |
| typ_1p20V_25C | none | in fall | out fall | 0.3854 | 0.3695 | 0.3782 | +1.89% | -2.31% | +2.27% | +0.55% | s1 80.8/71.5 ps |
| typ_1p20V_25C | chain.spef | in rise | out fall | 0.4554 | 0.4634 | 0.4647 | -2.02% | -0.29% | +7.25% | +6.21% | s5 89.2/98.1 ps |
| typ_1p20V_25C | chain.spef | in fall | out fall | 0.5585 | 0.5547 | 0.5663 | -1.38% | -2.05% | -1.30% | -0.00% | s5 94.4/104.1 ps |
| typ_1p50V_25C | none | in rise | out fall | 0.2384 | 0.2273 | 0.2297 | +3.77% | -1.08% | +12.69% | +0.03% | s1 56.3/48.8 ps |
| typ_1p50V_25C | none | in fall | out fall | 0.2700 | 0.2519 | 0.2603 | +3.73% | -3.24% | +5.12% | +0.00% | s1 62.0/54.2 ps |
| typ_1p50V_25C | chain.spef | in rise | out fall | 0.3189 | 0.3150 | 0.3188 | +0.03% | -1.20% | +8.71% | +6.19% | s1 68.8/62.9 ps |
| typ_1p50V_25C | chain.spef | in fall | out fall | 0.3862 | 0.3762 | 0.3856 | +0.17% | -2.43% | +0.65% | -0.00% | s1 76.1/70.2 ps |
| typ_1p35V_25C | none | in rise | out fall | 0.2796 | - | 0.2714 | +3.03% | - | +11.45% | +0.01% | s1 64.6/56.3 ps |
| typ_1p35V_25C | none | in fall | out fall | 0.3162 | - | 0.3067 | +3.09% | - | +3.92% | +0.15% | s1 70.2/61.6 ps |
| typ_1p35V_25C | chain.spef | in rise | out fall | 0.3724 | - | 0.3758 | -0.90% | - | +7.95% | +6.25% | s1 77.7/71.4 ps |
| typ_1p35V_25C | chain.spef | in fall | out fall | 0.4531 | - | 0.4560 | -0.63% | - | -0.34% | +0.00% | s1 85.3/78.7 ps |

## 3. Side states

The side states of each path are listed below.

- in rise to out fall: s1 -, s2 B=1, s3 A=1, s4 B=1, s5 -
- in fall to out fall: s1 -, s2 B=1, s3 A=0, s4 B=1, s5 -
