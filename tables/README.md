# gm/ID tables

These tables give the small-signal figures of the 1.8 V transistors (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8) against gm/ID, so we can size the preamplifier, latch and bias devices from a chosen inversion level. There is one file per device and process corner, for example `nfet_01v8_tt.csv`, and every file holds all five lengths. They are written by `tools/tables.py` (`make tables` runs `python tools/tables.py --out tables`) and read with `romslice.tables`.

## Conditions

| Condition | Value |
|---|---|
| Devices | nfet_01v8, pfet_01v8 |
| Lengths | 0.15, 0.25, 0.5, 1.0 and 2.0 um |
| Width | 5 um, results given per um |
| Junctions | ad = as = 0.29 W, pd = ps = 2 (W + 0.29) |
| VDS | 0.4 V (magnitude) |
| VGS | 0 to 1.8 V (magnitude) in 10 mV steps |
| Source and bulk | at the rail (ground for the nfet, VDD for the pfet) |
| Corners | tt 1.8 V 27 C, ss 1.5 V 0 C, ff 1.5 V 100 C |

Source and bulk sit on the same rail, so the supply has no effect on the device bias. The sweep still runs to 1.8 V in the 1.5 V corners, and the rows above 1.5 V there are gate drives the circuit cannot give.

## Columns

| Column | Unit | Meaning |
|---|---|---|
| l | um | drawn length |
| vgs | V | gate-source voltage |
| id_per_w | A/um | drain current per um of width |
| gm_id | 1/V | gm/ID |
| ft_hz | Hz | gm / (2 pi Cgg) |
| gm_gds | V/V | intrinsic gain |
| vth | V | model threshold at the bias point |
| vdsat | V | model saturation voltage |
| cgg_per_w | F/um | gate capacitance per um of width |

Voltages and the current are magnitudes, so the pfet columns are positive too. Cgg is measured with a 1 MHz AC run at every point, with drain, source and bulk at AC ground, so it includes the overlap and fringe capacitance. We do not use the model's own cgg output because it leaves those out (14.2 fF against 16.5 fF for the 5 by 0.5 um nfet at VGS 0.9 V in tt), which would make fT look better than it is, most of all at short lengths.

The first line of a file begins with `# gm/ID table` and says how it was made. The second line describes the sweep as key=value pairs and gives the row count (`rows=905`), and the third is the column header. The reader refuses a file whose row count, field count or numbers are not exactly right.

## Looking up a value

```python
from romslice.tables import load_table

nfet = load_table("tables/nfet_01v8_tt.csv")
nfet.lookup(0.5, 15, "id_per_w")    # 2.88e-06 A/um
nfet.lookup(0.5, 15, "vgs")         # 0.713 V
nfet.gm_id_range(0.5)               # (0.79, 27.0), the gm/ID values lookup accepts
```

`lookup(length, gm_id, column)` interpolates linearly in gm/ID. Because gm/ID takes most values twice over the sweep, we use only the strong-inversion branch: starting at VGS 1.8 V we walk down in VGS as long as gm/ID keeps rising, and the rows passed form the branch. For the nfet this is the whole sweep, because gm/ID peaks at VGS 0. The pfet model has a hump in weak inversion at several lengths and corners (all five lengths in ss), where gm/ID falls, rises again a little and then falls for good. The branch then starts at the top of the hump and the highest gm/ID on offer is well below the weak-inversion peak (17.6 instead of 31.7 for the pfet at L 2 in tt). A length that is not tabled, a gm/ID outside the branch or an unknown column raises `TableError`.

Note that the largest gm/ID values in the ff table (gm/ID 20, VGS 0.2 to 0.6 V) are deep in weak inversion, at about 20 nA/um or less.

## Summary

The tables below are printed by `python tools/tables.py --summary` and must be pasted in again whenever the tables are regenerated (the tests compare them). A sizing comment can cite a row as "nfet tables, tt, L 0.5, gm/ID 15". A cell reads "out of range" when that gm/ID is not on the branch.

### nfet_01v8, tt, 1.8 V, 27 C

| L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 5 | 76.6 | 47 | 8.64 | 1.020 |
| 0.15 | 10 | 25.6 | 32.4 | 13.6 | 0.862 |
| 0.15 | 15 | 7.93 | 15.6 | 14.9 | 0.766 |
| 0.15 | 20 | 1.04 | 2.93 | 14.3 | 0.651 |
| 0.25 | 5 | 50.3 | 21 | 11.4 | 1.008 |
| 0.25 | 10 | 16.5 | 14.3 | 26.5 | 0.847 |
| 0.25 | 15 | 6.08 | 8.14 | 37.8 | 0.765 |
| 0.25 | 20 | 1.55 | 2.91 | 44.7 | 0.688 |
| 0.5 | 5 | 29 | 6.84 | 15.6 | 0.977 |
| 0.5 | 10 | 8.4 | 4.2 | 50.1 | 0.800 |
| 0.5 | 15 | 2.88 | 2.27 | 77.8 | 0.713 |
| 0.5 | 20 | 0.693 | 0.788 | 93.7 | 0.632 |
| 1 | 5 | 15.5 | 1.93 | 20.5 | 0.951 |
| 1 | 10 | 4.34 | 1.15 | 80.4 | 0.770 |
| 1 | 15 | 1.52 | 0.631 | 119 | 0.684 |
| 1 | 20 | 0.403 | 0.24 | 128 | 0.609 |
| 2 | 5 | 7.97 | 0.513 | 22.6 | 0.921 |
| 2 | 10 | 2.4 | 0.331 | 97.9 | 0.751 |
| 2 | 15 | 0.895 | 0.194 | 143 | 0.670 |
| 2 | 20 | 0.261 | 0.0799 | 152 | 0.600 |

### nfet_01v8, ss, 1.5 V, 0 C

| L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 5 | 74.9 | 46.3 | 9.86 | 1.056 |
| 0.15 | 10 | 26.8 | 33.9 | 17.9 | 0.906 |
| 0.15 | 15 | 10.2 | 19.8 | 21.6 | 0.827 |
| 0.15 | 20 | 2.51 | 6.82 | 21.2 | 0.747 |
| 0.25 | 5 | 52.6 | 22 | 12.1 | 1.040 |
| 0.25 | 10 | 17.3 | 15 | 27.6 | 0.879 |
| 0.25 | 15 | 6.74 | 9.02 | 39 | 0.802 |
| 0.25 | 20 | 2.18 | 4.04 | 46.4 | 0.737 |
| 0.5 | 5 | 31.6 | 7.45 | 16.7 | 1.014 |
| 0.5 | 10 | 9.27 | 4.59 | 52.9 | 0.838 |
| 0.5 | 15 | 3.34 | 2.59 | 82.5 | 0.755 |
| 0.5 | 20 | 0.999 | 1.1 | 101 | 0.685 |
| 1 | 5 | 17.2 | 2.13 | 21.4 | 0.989 |
| 1 | 10 | 4.8 | 1.25 | 80.8 | 0.806 |
| 1 | 15 | 1.75 | 0.717 | 118 | 0.724 |
| 1 | 20 | 0.563 | 0.325 | 130 | 0.659 |
| 2 | 5 | 8.95 | 0.573 | 23.9 | 0.961 |
| 2 | 10 | 2.66 | 0.363 | 98.8 | 0.787 |
| 2 | 15 | 1.05 | 0.223 | 143 | 0.711 |
| 2 | 20 | 0.376 | 0.112 | 156 | 0.653 |

### nfet_01v8, ff, 1.5 V, 100 C

| L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 5 | 59.8 | 36.7 | 5.21 | 0.957 |
| 0.15 | 10 | 15.3 | 19.8 | 7 | 0.765 |
| 0.15 | 15 | 2.34 | 4.85 | 8.02 | 0.614 |
| 0.15 | 20 | 0.00116 | 0.00407 | 8.58 | 0.203 |
| 0.25 | 5 | 43.2 | 18 | 10.1 | 0.952 |
| 0.25 | 10 | 13.6 | 11.9 | 25.6 | 0.787 |
| 0.25 | 15 | 3.71 | 5.09 | 37.4 | 0.683 |
| 0.25 | 20 | 0.0209 | 0.0485 | 39.1 | 0.399 |
| 0.5 | 5 | 22.7 | 5.43 | 13.6 | 0.910 |
| 0.5 | 10 | 6.38 | 3.27 | 47 | 0.731 |
| 0.5 | 15 | 1.69 | 1.39 | 73.4 | 0.623 |
| 0.5 | 20 | 0.0219 | 0.0327 | 82.2 | 0.385 |
| 1 | 5 | 12 | 1.52 | 18.2 | 0.882 |
| 1 | 10 | 3.38 | 0.918 | 79.4 | 0.703 |
| 1 | 15 | 0.928 | 0.406 | 118 | 0.599 |
| 1 | 20 | 0.0193 | 0.0146 | 105 | 0.386 |
| 2 | 5 | 6.05 | 0.396 | 18.8 | 0.849 |
| 2 | 10 | 1.81 | 0.255 | 94.6 | 0.679 |
| 2 | 15 | 0.508 | 0.115 | 141 | 0.577 |
| 2 | 20 | 0.00503 | 0.00207 | 114 | 0.325 |

### pfet_01v8, tt, 1.8 V, 27 C

| L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 5 | 21 | 15 | 5.33 | 1.105 |
| 0.15 | 10 | 4.88 | 7.4 | 7.64 | 0.895 |
| 0.15 | 15 | 0.678 | 1.72 | 8.16 | 0.739 |
| 0.15 | 20 | out of range |  |  |  |
| 0.25 | 5 | 15.5 | 7.4 | 10.6 | 1.257 |
| 0.25 | 10 | 3.78 | 3.91 | 26.3 | 1.055 |
| 0.25 | 15 | 0.738 | 1.28 | 32.6 | 0.925 |
| 0.25 | 20 | out of range |  |  |  |
| 0.5 | 5 | 8.72 | 2.28 | 16.4 | 1.335 |
| 0.5 | 10 | 2.14 | 1.23 | 60.9 | 1.135 |
| 0.5 | 15 | 0.517 | 0.506 | 91.7 | 1.021 |
| 0.5 | 20 | 0.00419 | 0.00947 | 111 | 0.744 |
| 1 | 5 | 4.62 | 0.632 | 19.5 | 1.371 |
| 1 | 10 | 1.13 | 0.345 | 122 | 1.172 |
| 1 | 15 | 0.268 | 0.139 | 234 | 1.056 |
| 1 | 20 | 0.00295 | 0.00339 | 312 | 0.797 |
| 2 | 5 | 2.36 | 0.163 | 29.2 | 1.396 |
| 2 | 10 | 0.558 | 0.086 | 194 | 1.192 |
| 2 | 15 | 0.144 | 0.0376 | 351 | 1.083 |
| 2 | 20 | out of range |  |  |  |

### pfet_01v8, ss, 1.5 V, 0 C

| L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 5 | 22.1 | 15.9 | 6.31 | 1.219 |
| 0.15 | 10 | 5.74 | 8.67 | 10.2 | 1.024 |
| 0.15 | 15 | 1.41 | 3.43 | 11.4 | 0.910 |
| 0.15 | 20 | out of range |  |  |  |
| 0.25 | 5 | 15.9 | 7.55 | 10.9 | 1.334 |
| 0.25 | 10 | 4.15 | 4.22 | 27.1 | 1.142 |
| 0.25 | 15 | 1.12 | 1.86 | 34.6 | 1.035 |
| 0.25 | 20 | out of range |  |  |  |
| 0.5 | 5 | 9.18 | 2.38 | 16.6 | 1.399 |
| 0.5 | 10 | 2.36 | 1.33 | 62 | 1.205 |
| 0.5 | 15 | 0.7 | 0.65 | 93.9 | 1.106 |
| 0.5 | 20 | out of range |  |  |  |
| 1 | 5 | 4.96 | 0.671 | 19.9 | 1.427 |
| 1 | 10 | 1.28 | 0.382 | 121 | 1.235 |
| 1 | 15 | 0.374 | 0.184 | 231 | 1.135 |
| 1 | 20 | out of range |  |  |  |
| 2 | 5 | 2.56 | 0.175 | 29.8 | 1.451 |
| 2 | 10 | 0.632 | 0.0949 | 193 | 1.252 |
| 2 | 15 | 0.194 | 0.0482 | 349 | 1.156 |
| 2 | 20 | out of range |  |  |  |

### pfet_01v8, ff, 1.5 V, 100 C

| L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 5 | 16.1 | 11.6 | 4.37 | 0.851 |
| 0.15 | 10 | 2.54 | 3.99 | 5.46 | 0.591 |
| 0.15 | 15 | out of range |  |  |  |
| 0.15 | 20 | out of range |  |  |  |
| 0.25 | 5 | 13.5 | 6.61 | 10.2 | 1.086 |
| 0.25 | 10 | 2.61 | 2.85 | 25.7 | 0.855 |
| 0.25 | 15 | 0.0526 | 0.117 | 28 | 0.554 |
| 0.25 | 20 | 0.00234 | 0.00819 | 32.9 | 0.374 |
| 0.5 | 5 | 7.43 | 2.01 | 16.1 | 1.187 |
| 0.5 | 10 | 1.55 | 0.963 | 59.8 | 0.967 |
| 0.5 | 15 | 0.104 | 0.128 | 89.7 | 0.757 |
| 0.5 | 20 | 0.0031 | 0.00714 | 107 | 0.551 |
| 1 | 5 | 3.72 | 0.527 | 18.9 | 1.237 |
| 1 | 10 | 0.774 | 0.254 | 125 | 1.017 |
| 1 | 15 | 0.064 | 0.0405 | 240 | 0.822 |
| 1 | 20 | 0.0018 | 0.00213 | 316 | 0.613 |
| 2 | 5 | 1.89 | 0.135 | 28 | 1.263 |
| 2 | 10 | 0.384 | 0.064 | 190 | 1.040 |
| 2 | 15 | 0.0233 | 0.00801 | 341 | 0.825 |
| 2 | 20 | 0.000651 | 0.000444 | 439 | 0.612 |
