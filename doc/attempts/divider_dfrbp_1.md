# Divider attempt: sg13g2_dfrbp_1

The divide-by-2 stage is the kit's reset flop sg13g2_dfrbp_1, with Q_N fed back to D and Q driving
a sg13g2_buf_4, as in the macro. This is the stage the macro uses.

| Item | Value |
|---|---|
| Bench | benches/divider_toggle.sp, post-processed by mentank/measure/divider_toggle.py |
| Command | `signoff sim signoff/mentank.toml divider_toggle --corner ss_cold` |
| Corner | ss_cold (ss, 1.08 V, -40 C, wcs wiring) |
| Clock | pulse source with 8 ps edges through the bench driver, 1500 to 2500 MHz in 50 MHz steps |
| Pass mark | divide error of 1% or less, the clock_divider row's limit |
| Highest toggle frequency | 2050 MHz (fails at 2100 MHz) |

The flop divides correctly up to 2050 MHz and fails from 2100 MHz, so it cannot follow the tank's
2.50 GHz upper band edge at this corner. The kit cell's schematic netlist was simulated, without
the wiring parasitics of its layout.

Log lines from the run (post.log of the bench):

```
divider_toggle: dfrbp_1 at 1900 MHz: divide error 0.00318%
divider_toggle: dfrbp_1 at 1950 MHz: divide error 0.0741%
divider_toggle: dfrbp_1 at 2000 MHz: divide error 0.141%
divider_toggle: dfrbp_1 at 2050 MHz: divide error 0.00657%
divider_toggle: dfrbp_1 at 2100 MHz: divide error 38.3%
divider_toggle: dfrbp_1 at 2150 MHz: divide error 50%
divider_toggle: dfrbp_1 at 2500 MHz: no toggling
divider_toggle ss_cold: dfrbp_1_max_mhz=2050, dfrbp_2_max_mhz=1950, latch_pair_max_mhz=1500
```
