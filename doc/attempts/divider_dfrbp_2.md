# Divider attempt: sg13g2_dfrbp_2

The same divide-by-2 connection was tried with the kit's stronger flop sg13g2_dfrbp_2 (Q_N to D, Q
into a sg13g2_buf_4), on the chance that its larger output stage shortens clock-to-Q_N.

| Item | Value |
|---|---|
| Bench | benches/divider_toggle.sp, post-processed by mentank/measure/divider_toggle.py |
| Command | `signoff sim signoff/mentank.toml divider_toggle --corner ss_cold` |
| Corner | ss_cold (ss, 1.08 V, -40 C, wcs wiring) |
| Clock | pulse source with 8 ps edges through the bench driver, 1500 to 2500 MHz in 50 MHz steps |
| Pass mark | divide error of 1% or less, the clock_divider row's limit |
| Highest toggle frequency | 1950 MHz (fails at 2000 MHz) |

This flop toggles 100 MHz lower than sg13g2_dfrbp_1 in the same run, so it was not taken further.
The cause of the difference inside the cell was not investigated.

Log lines from the run (post.log of the bench):

```
divider_toggle: dfrbp_2 at 1900 MHz: divide error 0.102%
divider_toggle: dfrbp_2 at 1950 MHz: divide error 0.31%
divider_toggle: dfrbp_2 at 2000 MHz: divide error 1.82%
divider_toggle: dfrbp_2 at 2050 MHz: divide error 1.71%
divider_toggle: dfrbp_2 at 2500 MHz: no toggling
divider_toggle ss_cold: dfrbp_1_max_mhz=2050, dfrbp_2_max_mhz=1950, latch_pair_max_mhz=1500
```
