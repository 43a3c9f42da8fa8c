# sg13g2_ebufn_2

Leakage datasheet written by `write_datasheet` in `bin/pisco flows/sg13g2.tcl` (make lib) at commit a65413c, from the contributor model, its tables and the measured pin capacitance. No value below is taken from a shipped library. Currents flow into the cell, except VSS, which is the current leaving it. The power of a state is VDD times the current delivered by every source at 1, VDD included.

## Pins

| pin | direction | typ_1p20V_25C (fF) | typ_1p50V_25C (fF) | slow_1p08V_125C (fF) | slow_1p35V_125C (fF) | fast_1p32V_m40C (fF) | fast_1p65V_m40C (fF) | typ_1p20V_125C (fF) | sf_1p20V_25C (fF) | fs_1p20V_25C (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | input | 3.299 | 3.366 | 3.130 | 3.206 | 3.480 | 3.534 | 3.296 | 3.312 | 3.288 |
| TE_B | input | 6.190 | 6.369 | 5.837 | 6.029 | 6.583 | 6.733 | 6.237 | 6.287 | 6.097 |
| Z | output, three-state | 4.997 | 5.121 | 4.979 | 5.112 | 5.098 | 5.198 | 5.195 | 4.993 | 4.999 |

The capacitance of a three-state output is measured with the driver off.

## Function

| output | function | three_state |
| --- | --- | --- |
| Z | `A` | `TE_B` |

A state in which a three-state output is disabled has two rows, one for each level that a bus holds the output at (bus 0 and 1). Liberty writes the greater of the two.

## Worst and least states

| corner | worst | power (pW) | least | power (pW) | state mean (pW) | worst / mean |
| --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | !A&!TE_B | 320.472 | !A&TE_B, bus 1 | 139.672 | 253.975 | 1.26 |
| typ_1p50V_25C | !A&!TE_B | 1030.54 | !A&TE_B, bus 1 | 335.195 | 766.69 | 1.34 |
| slow_1p08V_125C | A&TE_B, bus 0 | 2094.56 | !A&TE_B, bus 1 | 762.516 | 1282.41 | 1.63 |
| slow_1p35V_125C | A&TE_B, bus 0 | 3252.98 | !A&TE_B, bus 1 | 1175.95 | 2030.36 | 1.60 |
| fast_1p32V_m40C | !A&!TE_B | 825.872 | !A&TE_B, bus 1 | 208.693 | 604.625 | 1.37 |
| fast_1p65V_m40C | !A&!TE_B | 3510.38 | !A&TE_B, bus 1 | 808.952 | 2537.36 | 1.38 |
| typ_1p20V_125C | A&TE_B, bus 0 | 12928.9 | !A&TE_B, bus 1 | 6646.34 | 9058.69 | 1.43 |
| sf_1p20V_25C | A&TE_B, bus 0 | 641.496 | !A&TE_B, bus 1 | 217.824 | 479.621 | 1.34 |
| fs_1p20V_25C | !A&!TE_B | 355.391 | A&TE_B, bus 0 | 129.465 | 269.125 | 1.32 |

The state mean takes every input vector as equally likely, at its greater bus level, as `cell_leakage_power` does. A tie goes to the state that comes first in the table order.

## Leakage against temperature

Each plot follows the worst and the least state, picked at its own temperature, and the state mean from -55 to 150 C in 5 C steps. The section plots are at 1.20 V and pick their states at 25 C, and the corner plots are at the corner's own VDD and temperature. Points outside -40 to 125 C are drawn hollow under a band labelled extrapolated, because the kit's models are used there beyond the temperature range of its corners. They still come from our own tables, and the unseen-point check covers them.

![sg13g2_ebufn_2, mos_tt, 1.20 V](sg13g2_ebufn_2_mos_tt.svg)

![sg13g2_ebufn_2, mos_ss, 1.20 V](sg13g2_ebufn_2_mos_ss.svg)

![sg13g2_ebufn_2, mos_ff, 1.20 V](sg13g2_ebufn_2_mos_ff.svg)

![sg13g2_ebufn_2, mos_sf, 1.20 V](sg13g2_ebufn_2_mos_sf.svg)

![sg13g2_ebufn_2, mos_fs, 1.20 V](sg13g2_ebufn_2_mos_fs.svg)

![sg13g2_ebufn_2, typ_1p20V_25C (mos_tt, 1.20 V)](sg13g2_ebufn_2_typ_1p20V_25C.svg)

![sg13g2_ebufn_2, typ_1p50V_25C (mos_tt, 1.50 V)](sg13g2_ebufn_2_typ_1p50V_25C.svg)

![sg13g2_ebufn_2, slow_1p08V_125C (mos_ss, 1.08 V)](sg13g2_ebufn_2_slow_1p08V_125C.svg)

![sg13g2_ebufn_2, slow_1p35V_125C (mos_ss, 1.35 V)](sg13g2_ebufn_2_slow_1p35V_125C.svg)

![sg13g2_ebufn_2, fast_1p32V_m40C (mos_ff, 1.32 V)](sg13g2_ebufn_2_fast_1p32V_m40C.svg)

![sg13g2_ebufn_2, fast_1p65V_m40C (mos_ff, 1.65 V)](sg13g2_ebufn_2_fast_1p65V_m40C.svg)

![sg13g2_ebufn_2, typ_1p20V_125C (mos_tt, 1.20 V)](sg13g2_ebufn_2_typ_1p20V_125C.svg)

![sg13g2_ebufn_2, sf_1p20V_25C (mos_sf, 1.20 V)](sg13g2_ebufn_2_sf_1p20V_25C.svg)

![sg13g2_ebufn_2, fs_1p20V_25C (mos_fs, 1.20 V)](sg13g2_ebufn_2_fs_1p20V_25C.svg)

Every plotted point is in `sg13g2_ebufn_2_plot.csv`.

## Accuracy

The model was compared with direct IDDQ runs of the kit's SPICE netlist at the unseen points of the specification, for every state, bus level, pin and the power. The limit is 5% or 2 pA, whichever is larger. These figures are read from `reports/unseen_sg13g2_ebufn_2.txt`, made by `bin/pisco flows/unseen.tcl sg13g2_ebufn_2 tt ss ff sf fs, commit 753f578`, which ends with `UNSEEN PASS sg13g2_ebufn_2`.

| section | worst error | worst error outside -40 to 125 C |
| --- | --- | --- |
| mos_tt | state A&TE_B (bus 0) VDD at tt 1.785 V -37 C: model 39.27, reference 39.34, error 0.0721 (-0.18%), 4% of its allowance | state A&TE_B (bus 0) VDD at tt 1.785 V -52 C: model 26.99, reference 27.04, error 0.0528 (-0.20%), 3% of its allowance |
| mos_ss | state !A&TE_B (bus 0) Z at ss 1.785 V 123.5 C: model -1213, reference -1211, error 1.52 (-0.13%), 3% of its allowance | state !A&TE_B (bus 1) VSS at ss 1.785 V -52 C: model 53.71, reference 53.77, error 0.0616 (-0.11%), 2% of its allowance |
| mos_ff | state !A&!TE_B VSS at ff 0.93 V -52 C: model 56.67, reference 56.76, error 0.0876 (-0.15%), 3% of its allowance | state !A&!TE_B VSS at ff 0.93 V -52 C: model 56.67, reference 56.76, error 0.0876 (-0.15%), 3% of its allowance |
| mos_sf | state A&TE_B (bus 0) VDD at sf 1.785 V -52 C: model 43.06, reference 43.13, error 0.0748 (-0.17%), 3% of its allowance | state A&TE_B (bus 0) VDD at sf 1.785 V -52 C: model 43.06, reference 43.13, error 0.0748 (-0.17%), 3% of its allowance |
| mos_fs | state !A&!TE_B power at fs 0.93 V -37 C: model 32.51, reference 32.56, error 0.0516 (-0.16%), 3% of its allowance | state !A&!TE_B VSS at fs 1.13 V -52 C: model 65.78, reference 65.86, error 0.083 (-0.13%), 3% of its allowance |

## State tables

### typ_1p20V_25C

mos_tt, 1.20 V, 25 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 320.472 | 267.06 | 199.658 | -16.2861 | -51.1158 | 0 | 44.57 | 55.43 | 0.00 | 0.00 |
| !A&TE_B | 0 | 185.05 | 136.562 | 71.5632 | -16.2861 | 17.6468 | -66.3591 | 52.43 | 47.57 | 0.00 | 0.00 |
| !A&TE_B | 1 | 139.672 | 70.2462 | 100.107 | -16.2861 | 17.6063 | 28.5408 | 72.22 | 27.78 | 0.00 | 0.00 |
| A&!TE_B |  | 277.175 | 213.373 | 179.863 | 17.6063 | -51.1158 | 0 | 38.09 | 61.91 | 0.00 | 0.00 |
| A&TE_B | 0 | 233.204 | 157.795 | 117.744 | 17.6063 | 18.9357 | -76.5932 | 82.76 | 17.24 | 0.00 | 0.00 |
| A&TE_B | 1 | 192.518 | 82.3668 | 160.432 | 17.6063 | 17.6063 | 42.8521 | 57.41 | 42.59 | 0.00 | 0.00 |

### typ_1p50V_25C

mos_tt, 1.50 V, 25 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 1030.54 | 687.024 | 537.118 | -36.3941 | -113.512 | 0 | 24.05 | 75.95 | 0.00 | 0.00 |
| !A&TE_B | 0 | 619.866 | 334.628 | 152.035 | -36.3941 | 78.6158 | -224.815 | 27.53 | 72.47 | 0.00 | 0.00 |
| !A&TE_B | 1 | 335.195 | 109.865 | 187.069 | -36.3941 | 78.5678 | 35.0304 | 50.00 | 50.00 | 0.00 | 0.00 |
| A&!TE_B |  | 857.11 | 492.839 | 457.895 | 78.5678 | -113.512 | 0 | 20.60 | 79.40 | 0.00 | 0.00 |
| A&TE_B | 0 | 559.246 | 213.493 | 273.814 | 78.5678 | 80.77 | -99.0164 | 58.62 | 41.38 | 0.00 | 0.00 |
| A&TE_B | 1 | 543.128 | 116.475 | 362.085 | 78.5678 | 78.5678 | 88.4748 | 36.10 | 63.90 | 0.00 | 0.00 |

### slow_1p08V_125C

mos_ss, 1.08 V, 125 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 1190.26 | 1102.09 | 1080.05 | -5.34258 | -16.6958 | 0 | 96.63 | 3.37 | 0.00 | 0.00 |
| !A&TE_B | 0 | 1024.44 | 944.98 | 489.314 | -5.34258 | 3.57604 | -453.9 | 98.31 | 1.69 | 0.00 | 0.00 |
| !A&TE_B | 1 | 762.516 | 491.101 | 700.691 | -5.34258 | 3.5576 | 211.376 | 98.83 | 1.17 | 0.00 | 0.00 |
| A&!TE_B |  | 820.365 | 756.04 | 742.902 | 3.5576 | -16.6958 | 0 | 94.90 | 5.10 | 0.00 | 0.00 |
| A&TE_B | 0 | 2094.56 | 1931.76 | 786.808 | 3.5576 | 4.08749 | -1152.6 | 99.67 | 0.33 | 0.00 | 0.00 |
| A&TE_B | 1 | 924.836 | 779.611 | 856.33 | 3.5576 | 3.5576 | 69.6033 | 97.93 | 2.07 | 0.00 | 0.00 |

### slow_1p35V_125C

mos_ss, 1.35 V, 125 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 1934.1 | 1432.67 | 1382.21 | -12.2964 | -38.1607 | 0 | 91.32 | 8.68 | 0.00 | 0.00 |
| !A&TE_B | 0 | 1603.15 | 1171.38 | 611.271 | -12.2964 | 16.1382 | -563.952 | 94.55 | 5.45 | 0.00 | 0.00 |
| !A&TE_B | 1 | 1175.95 | 607.452 | 858.779 | -12.2964 | 16.1171 | 247.506 | 96.89 | 3.11 | 0.00 | 0.00 |
| A&!TE_B |  | 1331.21 | 969.962 | 947.919 | 16.1171 | -38.1607 | 0 | 88.19 | 11.81 | 0.00 | 0.00 |
| A&TE_B | 0 | 3252.98 | 2376.49 | 1000.26 | 16.1171 | 17.006 | -1409.35 | 98.71 | 1.29 | 0.00 | 0.00 |
| A&TE_B | 1 | 1468.34 | 967.929 | 1087.66 | 16.1171 | 16.1171 | 87.4972 | 94.77 | 5.23 | 0.00 | 0.00 |

### fast_1p32V_m40C

mos_ff, 1.32 V, -40 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 825.872 | 625.661 | 430.056 | -47.186 | -148.419 | 0 | 9.40 | 90.60 | 0.00 | 0.00 |
| !A&TE_B | 0 | 463.411 | 272.845 | 101.904 | -47.186 | 78.2242 | -201.978 | 12.03 | 87.97 | 0.00 | 0.00 |
| !A&TE_B | 1 | 208.693 | 70.9695 | 110.915 | -47.186 | 78.129 | 9.00213 | 23.28 | 76.72 | 0.00 | 0.00 |
| A&!TE_B |  | 727.121 | 472.72 | 402.431 | 78.129 | -148.419 | 0 | 7.18 | 92.82 | 0.00 | 0.00 |
| A&TE_B | 0 | 311.311 | 76.2607 | 197.988 | 78.129 | 81.4518 | -37.8538 | 35.54 | 64.46 | 0.00 | 0.00 |
| A&TE_B | 1 | 402.095 | 41.3089 | 304.617 | 78.129 | 78.129 | 107.05 | 16.86 | 83.14 | 0.00 | 0.00 |

### fast_1p65V_m40C

mos_ff, 1.65 V, -40 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 3510.38 | 2127.5 | 1705.7 | -102.203 | -319.602 | 0 | 5.02 | 94.98 | 0.00 | 0.00 |
| !A&TE_B | 0 | 2166.16 | 981.108 | 373.615 | -102.203 | 331.716 | -837.006 | 6.33 | 93.67 | 0.00 | 0.00 |
| !A&TE_B | 1 | 808.952 | 144.228 | 388.071 | -102.203 | 331.601 | 14.4453 | 13.19 | 86.81 | 0.00 | 0.00 |
| A&!TE_B |  | 2871.72 | 1408.84 | 1420.84 | 331.601 | -319.602 | 0 | 4.36 | 95.64 | 0.00 | 0.00 |
| A&TE_B | 0 | 1301.74 | 120.314 | 735.136 | 331.601 | 337.019 | -53.7981 | 16.81 | 83.19 | 0.00 | 0.00 |
| A&TE_B | 1 | 1601.18 | 71.4063 | 970.414 | 331.601 | 331.601 | 235.805 | 9.97 | 90.03 | 0.00 | 0.00 |

### typ_1p20V_125C

mos_tt, 1.20 V, 125 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 9431.48 | 7859.56 | 7751.56 | -26.3399 | -81.6678 | 0 | 96.95 | 3.05 | 0.00 | 0.00 |
| !A&TE_B | 0 | 6744.56 | 5591.21 | 3551.56 | -26.3399 | 29.2575 | -2042.57 | 97.87 | 2.13 | 0.00 | 0.00 |
| !A&TE_B | 1 | 6646.34 | 3548.74 | 5512.28 | -26.3399 | 29.1685 | 1960.71 | 99.06 | 0.94 | 0.00 | 0.00 |
| A&!TE_B |  | 7129.84 | 5912.36 | 5859.86 | 29.1685 | -81.6678 | 0 | 96.13 | 3.87 | 0.00 | 0.00 |
| A&TE_B | 0 | 12928.9 | 10713.2 | 5278.32 | 29.1685 | 31.6632 | -5495.74 | 99.49 | 0.51 | 0.00 | 0.00 |
| A&TE_B | 1 | 7014.55 | 5219.66 | 5845.46 | 29.1685 | 29.1685 | 567.464 | 98.11 | 1.89 | 0.00 | 0.00 |

### sf_1p20V_25C

mos_sf, 1.20 V, 25 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 552.522 | 460.435 | 341.139 | -28.3532 | -90.9431 | 0 | 65.36 | 34.64 | 0.00 | 0.00 |
| !A&TE_B | 0 | 330.574 | 265.416 | 146.493 | -28.3532 | 10.0625 | -100.632 | 79.37 | 20.63 | 0.00 | 0.00 |
| !A&TE_B | 1 | 217.824 | 164.868 | 153.167 | -28.3532 | 9.97902 | 6.67243 | 79.97 | 20.03 | 0.00 | 0.00 |
| A&!TE_B |  | 393.894 | 318.266 | 237.302 | 9.97902 | -90.9431 | 0 | 44.55 | 55.45 | 0.00 | 0.00 |
| A&TE_B | 0 | 641.496 | 512.104 | 287.645 | 9.97902 | 12.4961 | -246.935 | 96.87 | 3.13 | 0.00 | 0.00 |
| A&TE_B | 1 | 422.609 | 267.356 | 352.174 | 9.97902 | 9.97902 | 64.86 | 77.47 | 22.53 | 0.00 | 0.00 |

### fs_1p20V_25C

mos_fs, 1.20 V, 25 C.

| when | bus | power (pW) | VDD (pA) | VSS (pA) | A (pA) | TE_B (pA) | Z (pA) | channel (%) | gate_on (%) | gate_off (%) | junction (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| !A&!TE_B |  | 355.391 | 296.159 | 256.66 | -10.0471 | -29.4518 | 0 | 32.50 | 67.50 | 0.00 | 0.00 |
| !A&TE_B | 0 | 212.955 | 143.797 | 78.8537 | -10.0471 | 33.6657 | -88.5618 | 30.44 | 69.56 | 0.00 | 0.00 |
| !A&TE_B | 1 | 198.173 | 55.2617 | 155.097 | -10.0471 | 33.6459 | 76.2363 | 74.64 | 25.36 | 0.00 | 0.00 |
| A&!TE_B |  | 354.482 | 261.756 | 265.95 | 33.6459 | -29.4518 | 0 | 45.07 | 54.93 | 0.00 | 0.00 |
| A&TE_B | 0 | 129.465 | 39.8937 | 88.2385 | 33.6459 | 34.3481 | -19.6493 | 38.48 | 61.52 | 0.00 | 0.00 |
| A&TE_B | 1 | 153.671 | 20.8653 | 128.059 | 33.6459 | 33.6459 | 39.9018 | 33.01 | 66.99 | 0.00 | 0.00 |

The last four columns split the power by contributor type.

