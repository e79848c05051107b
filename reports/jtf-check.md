# Ripple check of the jitter transfer functions

Made by `alvos jtf -check -jobs 8 -report reports/jtf-check.md` at 2026-12-23 19:37 UTC, 2 decks run and 14 found in the cache, 444 ngspice CPU seconds. Each chain runs in ngspice (templates/ripple.sp) at typ_1p20V_25C, once without ripple and once a ripple frequency, and its edge and period displacements are set against |H(f)| = H0 |sinc(pi f td)| and |Hperiod(f)| = 2 H0 |sinc(pi f td)| |sin(pi f Tclk)| (PSIJ correlation paper, section II, eq. (2) and (4)).

## 1. Method

Each chain is clocked at 333 MHz, and a launch is a rise of the first path node. The supply is V0 + a sin(2 pi f t) with a = 10 mV. After 4 settling launches and one more, 16 launches are fitted with a sinusoid at f and an offset. H0 is the three-point central difference at V0 - 10 mV, V0 and V0 + 10 mV of the first fitted launch in the chain's deck without ripple, and td is its delay at V0. The largest step is 5 ps.

A lobe or flank run passes when both measured amplitudes lie within 10% of a |H| and a |Hperiod|. At the null of |H| (edge_null) the ratios are the fitted amplitudes over H0 a and 2 H0 a, and both must be under 0.10. At the null of |Hperiod| (f Tclk = 1) every launch sees one ripple phase, so no sinusoid is fitted: the peak-to-peak period displacement over 16 launches, over 2 H0 a, must be under 0.10. The documented chain's td must lie within 2% of 5 ns. The delay-cell chain is a finding and is not judged.

## 2. Chains

The table gives each chain's stages, td and H0, and the calibration of its cell: the delay and H0 a stage of a short chain of the same stages, in a deck of its own, times the stage count against the chain's own.

| chain | cell | load_fF | stages | td_ns | target_ns | H0_ps/mV | stage_ps | stage_H0_ps/mV | N*stage/td | N*stage_H0/H0 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| main | sg13g2_inv_1 | 8 | 32 | 2.0197 | 2.0000 | 3.4755 | 63.034 | 0.1088 | 0.9987 | 1.0018 |
| documented | sg13g2_inv_1 | 8 | 80 | 5.0505 | 5.0000 | 8.6880 | 63.034 | 0.1088 | 0.9985 | 1.0019 |
| delay_cell | sg13g2_dlygate4sd3_1 | 8 | 6 | 2.3347 | 2.4000 | 3.1250 | 389.121 | 0.5209 | 1.0000 | 1.0002 |

## 3. Runs

The table gives each ripple run against the formulas.

| chain | run | f_MHz | f_td | f_Tclk | edge_ps | a_H_ps | edge_ratio | period_ps | a_Hperiod_ps | period_ratio | verdict |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| main | lobe | 50 | 0.1010 | 0.1502 | 34.198 | 34.175 | 1.0007 | 31.082 | 31.059 | 1.0007 | pass |
| main | lobe | 125 | 0.2525 | 0.3754 | 31.254 | 31.224 | 1.0010 | 57.776 | 57.723 | 1.0009 | pass |
| main | lobe | 250 | 0.5049 | 0.7508 | 21.960 | 21.908 | 1.0024 | 30.984 | 30.909 | 1.0024 | pass |
| documented | edge_null | 200 | 1.0101 | 0.6006 | 0.917 | 0.869 | 0.0106 | 1.742 | 1.652 | 0.0100 | pass |
| documented | period_null (peak-to-peak) | 333 | 1.6818 | 1.0000 | - | 13.833 | - | 0.140 | 0.000 | 0.0008 | pass |
| documented | flank | 266.4 | 1.3455 | 0.8000 | 18.235 | 18.179 | 1.0031 | 21.431 | 21.371 | 1.0028 | pass |
| documented | lobe | 50 | 0.2525 | 0.1502 | 77.975 | 78.049 | 0.9990 | 70.880 | 70.933 | 0.9993 | pass |
| delay_cell | finding | 41.6667 | 0.0973 | 0.1251 | 30.774 | 30.766 | 1.0003 | 23.577 | 23.569 | 1.0003 | finding |
| delay_cell | finding | 104.167 | 0.2432 | 0.3128 | 28.352 | 28.297 | 1.0019 | 47.179 | 47.087 | 1.0020 | finding |
| delay_cell | finding | 208.333 | 0.4864 | 0.6256 | 20.614 | 20.432 | 1.0089 | 38.058 | 37.723 | 1.0089 | finding |
| delay_cell | finding | 416.667 | 0.9728 | 1.2513 | 0.908 | 0.873 | 1.0405 | 1.289 | 1.239 | 1.0406 | finding |

## 4. Verdict

Every judged run passed.
