# Divider attempt: pair of kit latches

A master-slave divider was built from two kit latches: sg13g2_dllr_1 as master (open while the clock
is low) and sg13g2_dlhr_1 as slave (open while it is high), the slave's Q_N fed back to the master's
D and the slave's Q into a sg13g2_buf_4. Two latches have fewer stages in the loop than the flop,
on paper.

| Item | Value |
|---|---|
| Bench | benches/divider_toggle.sp, post-processed by mentank/measure/divider_toggle.py |
| Command | `signoff sim signoff/mentank.toml divider_toggle --corner ss_cold` |
| Corner | ss_cold (ss, 1.08 V, -40 C, wcs wiring) |
| Clock | pulse source with 8 ps edges through the bench driver, 1500 to 2500 MHz in 50 MHz steps |
| Pass mark | divide error of 1% or less, the clock_divider row's limit |
| Highest toggle frequency | 1500 MHz, the lowest point of the sweep (fails at 1550 MHz) |

The pair divides correctly at 1500 MHz only. From 1550 MHz it divides wrongly, and from 1950 MHz it
stops toggling. It is the slowest of the three candidates in this run.

Log lines from the run (post.log of the bench):

```
divider_toggle: latch_pair at 1500 MHz: divide error 0.0729%
divider_toggle: latch_pair at 1550 MHz: divide error 44.3%
divider_toggle: latch_pair at 1900 MHz: divide error 81.4%
divider_toggle: latch_pair at 1950 MHz: no toggling
divider_toggle: latch_pair at 2500 MHz: no toggling
divider_toggle ss_cold: dfrbp_1_max_mhz=2050, dfrbp_2_max_mhz=1950, latch_pair_max_mhz=1500
```
