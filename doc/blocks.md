# Block characterisation

Each figure below was printed by the named run of `signoff sim signoff/nervetap.toml BENCH --corner CORNER`, on the schematic with estimated wire loads, in the session that built the first cut. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C) and fast (ff, 1.98 V, 85 C).

## Tap

The tap bench drives two chains of 13 taps through 100 ohm with 100 ps edges, one on the corner supply and one 200 mV lower. Every tap carries a clocked sampler on MID and OUT, 3 fF of wire on each, and 8 fF on each sampler output. Taps 4 to 10 are measured.

| figure | typical | slow | fast |
|---|---|---|---|
| tap_ps (rise and fall mean) | 147.61 | 216.24 | 113.03 |
| tap_rise_ps | 147.60 | 216.24 | 113.03 |
| tap_fall_ps | 147.61 | 216.24 | 113.03 |
| tap_low_ps (VLINE 200 mV lower) | 188.2 | 328.95 | 131.99 |
| slowdown at 200 mV lower (%) | 27.5 | 52.1 | 16.8 |
| tap_clk_low_ps, tap_clk_high_ps | 145.52, 149.70 | 213.67, 218.81 | 111.26, 114.81 |

The tap delay ratios against typical, each corner at its own supply and temperature, are 1.465 (slow) and 0.766 (fast). The delay is about 3% longer while the sampler clock is high, because the input capacitance of the sampler pair rises while it evaluates.

Mismatch at fast, 20 fixed-seed samples (`--corner fast --samples 20`): one tap's delay has a sigma of 1.75 ps (1.6%), the six-tap mean 0.43 ps, and the slowdown at 200 mV lower never fell below 14.7%.

## Sampler

| figure | typical | slow | fast |
|---|---|---|---|
| decide_ps (full-swing inputs from a tap) | 237.5 | 381.9 | 165.2 |
| decide_mid_ps (inputs crossing at the clock edge) | 254.8 | 409.9 | 179.8 |
| clk_cap_ff | 3.26 | 2.96 | 3.53 |
| power_uw at 100 MHz | 6.40 | 5.06 | 8.00 |
| kickback on INP, INN (mV) | 39.6, 37.5 | 32.5, 30.9 | 44.9, 42.8 |

A static 5 mV input with both inputs near (VDD - 0.2 V)/2 is not resolved within 10 ns at slow (see doc/failures.md). In the line the two inputs cross at the sampling edge, and that case resolves in 0.41 ns at slow.

## Launch

The launch bench loads SCLK with 64 real samplers on a spine of 0.1 pF and 40 ohm from the centre to each end, LAUNCH with a real tap chain and 5 fF, and PH with 10 fF. It steps the coarse code once per cycle. The gap is t_launch - t_sclk, both from the CLK pin.

| figure | typical | slow | fast |
|---|---|---|---|
| t_sclk_ps | 586.6 | 889.2 | 452.0 |
| gap0_ns | 0.341 | 0.504 | 0.260 |
| gap7_ns | 6.309 | 8.714 | 5.172 |
| step_ns | 0.853 | 1.173 | 0.702 |
| launch_skew_ps (rise - fall, worst code) | -20.9 | 25.1 | -15.8 |
| sclk_slew_ps (far sampler, 10-90%) | 82.1 | 102.7 | 76.0 |
| ph_delay_ps (CLK to PH) | 239.3 | 344.4 | 186.4 |
| block_mw at 100 MHz | 0.261 | 0.201 | 0.347 |

## Corner ratios of the tap and the launch path

The trim holds when the coarse delay scales with the line, so the ratios of both to typical are compared here (finding R2). All come from the runs above, each corner at its own supply and temperature.

| ratio | tap | gap, code 0 | gap, code 7 | coarse step |
|---|---|---|---|---|
| slow / typical | 1.465 | 1.476 | 1.381 | 1.376 |
| fast / typical | 0.766 | 0.762 | 0.820 | 0.823 |

The coarse step tracks the tap within 6% at slow and 7% at fast. The plan assumed ss/tt ratios of 1.1 to 1.4, and the tap's 1.465 lies above that range, so the slow reading at code 0 is the case to watch in the step row.

## Headers

The header bench loads VLINE with 64 real taps launched at 100 MHz and VCLN with 10 pF and an estimated 7 pC at each sampling edge. Both rails start discharged.

| figure | typical | slow | fast |
|---|---|---|---|
| vline_drop_mv (average) | 0.59 | 0.67 | 0.60 |
| rline_ohm | 9.90 | 17.26 | 7.88 |
| vmon_inrush_ma | 0.149 | 0.087 | 0.268 |
| grid_dip_mv | 7.30 | 4.18 | 11.44 |
| vline_settle_ns (EN to within 1%) | 14.17 | 18.88 | 12.32 |
| vdd_inrush_ma | 6.85 | 4.69 | 9.06 |
| vcln_settle_ns | 29.23 | 37.38 | 25.45 |
| vcln_dip_mv | 25.36 | 27.90 | 24.34 |
| off_ua (both headers off) | 0.0009 | 0.0006 | 0.025 |

The clean-rail settling at slow (37.4 of 40 ns) and the inrush at fast (9.1 of 10 mA) are the thin margins, and both rest on the estimated 10 pF of load on VCLN.

## Simulation cost

The whole macro is about 1,900 transistors of the kit's subcircuits. With `ngbehavior=hsa` set in `.spiceinit` the subcircuits expand in a few seconds, and KLU solves the transient. In the detect run at typical (`signoff sim signoff/nervetap.toml detect --corner typical`, about seven runs sharing eight cores), the 15.6-cycle trim took 241 s and the 50.5-cycle measured transient 955 s, so one simulated cycle of nt_top costs 15 to 19 s and one detect run about 20 CPU-minutes.

A whole sign-off runs detect 6 times (three corners, each also at the 100 mV stretch depth), step 23 times (three corners and 20 mismatch samples at fast), wake 3 times and the block and deck benches at each corner. At these rates that is about 370 CPU-minutes, well over the plan's budget of 200 (finding R5). The block benches (tap, saff, launch, headers) are not run by the sign-off, because no row uses them. The whole CI run (`.ci/run` in a clean clone, 8 cores) took 2,949 s, of which the spec check took 2,933 s. That fits the 120 minutes that CI allows on this machine, but at the same CPU time a 2-core machine would need about three hours, so the bench lengths or the simulator settings must come down before CI moves to a smaller machine.
