# Results and run times

Every figure below names the bench and corner that made it and says where it comes from: the
schematic (hand-written netlists of cells/, the kit's PSP models in ngspice 45) or the extracted
layout of gain2 (signoff/argent_delta_core.toml: gain2 drawn by layout/gain2_core.py, extracted by
signoff with capacitance only). No figure comes from the model, which is not built. Corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs), ff_hot (ff, 1.32 V, 85 C, passives bcs).
Runs were made with `signoff sim signoff/argent_delta.toml BENCH --corner ...` (the core
configuration with ROOT set to the checkout) on this machine, one thread per ngspice run, on the
date given; CI's own run prints the same tables in build/signoff/*/.

## This revision: the blocks rebuilt for the corners

The blocks changed in this revision: gain2 chopped at the A/B rate with 6 pF capacitors (16 units of
1.5 pF) and switches sized by the architecture's path rule, bootstrapped VCM switches
(cells/sw_boot.sp), int1 sampling U crossed in cycle B, int1/int2 switches under the same rule,
ota_g2 a two-stage Miller OTA, VICM from a buffer, ota_i1 resized for 1/f, clkgen's line drivers for
the real gate loads. Runs: `signoff sim ... --corner C`, 2026-12-23, schematic.

### Whole circuit

| bench | corner | result | wall time | row |
|---|---|---|---|---|
| adc_dc | ss_cold | stopped with "timestep too small" at 6.545 us (28,834 accepted points, about 1,720 a cycle) | 421 s to the stop (64 s per simulated us, about 116 min for the whole run at that pace) | dc_all, wake: pending ('tool:') |
| adc_dc | tt (CI's run of 741d865) | completed: dc_err_pct 0.024 (dc_mean 0.24976), t_valid_us 6.733, idd_ua 474.9 | about 114 min in CI (8 cores shared) | dc_typ, idd_active met; wake met at tt |
| adc_dc | ff_hot (CI's run of 741d865) | completed: dc_err_pct 0.036, t_valid_us 6.733, idd_ua 713.8; 491,395 accepted points | about 113 min in CI | dc_all, wake met at ff_hot |
| adc_dc | ss_cold (CI's run) | stopped at 6.545 us, as in the scratch run above (the stop is deterministic) | - | dc_all, wake pending ('tool:') |
| pd_current | ff_hot | ipd_ua 2.71 (VDD 2.28 uA, VCM 0.42 uA with the clock held high; 2.61 uA held low); every source through its impedance | about 5 min | idd_pd met |
| pd_current | tt | stopped at 3.39 us (at EN's fall, node vdd) | - | (the row is at ff_hot) |

Devices in the whole circuit (sg13_lv MOS instances; an m-multiplied device is one instance):
clkgen 195, ota_g2 30, the four bootstrapped VCM switches 32 (8 each); the rest as counted in the
netlists.

CI's run of commit 9bc2ee7 (`.ci/run` on a clean clone beside ../shared, 2026-12-24; the 4.5 pF ota_g2,
the two-stage ota_i2; both configurations at once on 8 cores; CI 8445 s in all): adc_dc completed at
all three corners in the installed ngspice (schematic), so dc_all and wake are judged and met:

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time | data rows | row |
|---|---|---|---|---|---|---|
| tt | 0.012 (0.249879) | 6.733 | 619.8 | 136.6 min | 500,470 | dc_typ, dc_all, wake, idd_active met |
| ss_cold | 0.097 (0.249031) | 6.733 | 374.0 | 138.7 min | 504,850 | dc_all, wake met |
| ff_hot | 0.024 (0.249758) | 6.733 | 933.8 | 140.3 min | 492,746 | dc_all, wake met |

The ss_cold run no longer stops at 6.545 us (the rows above are the 1.64 pF ota_g2's revision). The
run time misses the 25-minute budget a corner by more than five times (pending: whole_circuit_time).

CI's run of commit 7e4a397 (`.ci/run` on a clean clone beside ../shared with an empty HOME,
2026-12-24; the same circuit; the drawn core's configuration at nice 10 on 3 cores; CI 6,303 s,
105.1 min, in all, exit 0, both configurations SIGNOFF OPEN): adc_dc read the same figures as the run
of 9bc2ee7, dc_mean equal in the six digits printed:

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time | data rows |
|---|---|---|---|---|---|
| tt | 0.012 (0.249879) | 6.733 | 619.8 | 101.6 min | 500,469 |
| ss_cold | 0.097 (0.249031) | 6.733 | 374.0 | 103.6 min | 504,849 |
| ff_hot | 0.024 (0.249758) | 6.733 | 933.8 | 104.7 min | 492,745 |

The three adc_dc runs set CI's time; the rest of the main configuration was done after about 62
min and the drawn core's after about 80 (its extracted gain_ab ran at nice 10 until then).

### Run time (CI's 7200 s; 2026-12-24)

CI's run of commit 9bc2ee7 took 140.8 min here, and the project's CI stopped that revision at its
7200 s. Scratch copies of signoff's own decks, one ngspice thread each, `rusage all` after the run
(schematic):

| run | machine | result | wall time | points and iterations |
|---|---|---|---|---|
| adc_dc, tt, to 12 us | idle but for one other run | 52 s per simulated us (about 95 min for the 108.8 us run) | 628.7 s | 54,036 accepted, 18,294 rejected, 231,570 iterations; load 536 s, factor 54 s |
| the same with .option klu | the same | the same points | 600.6 s | factor 28 s, load unchanged |
| gain_ab, tt, to 8 us (494 MOS, no XSPICE device) | idle | 27 s per simulated us after the start | 219.2 s | 21,883 accepted (about 1,070 a cycle), 101,255 iterations |
| gain_ab, tt, to 3 us, 7 copies at once (9 runs on 8 cores) | full | each at 0.79 of its pace alone | 153-161 s (123 s alone) | - |
| gain_ab, tt, whole 56-cycle deck (`signoff sim ... --samples 0`) | 5-9 runs | gain_err_pct 0.0272 (gain_a = gain_b = 1.9995), held-D 0.0271 | 865 s | - |
| gain_ab on the extracted gain2 (argent_delta_core, 44 cycles, 820 MOS), ss_cold | 5-8 runs | gain_err_pct 0.1134 | 1,603 s | - |

Accepted points over one adc_dc cycle (tt, cycles 20-30 of the run above): about 1,848 a cycle, of
which about 290 in the quiet stretches (5 a 5 ns: the 1 ns cap), about 550 in the 20 ns after CLK's
rise, 390 around the R slot's end (55-75 ns) and 570 after CLK's fall (195-215 ns).

Solver settings tried on this revision's adc_dc (scratch, whole 108.8 us runs; none is used):

| setting | tt | ss_cold | ff_hot |
|---|---|---|---|
| .option xtrtol=7 | stopped by hand at 8 min (the others had stopped) | stopped at 7.326 us | stopped at 4.498 us |
| .option xtrtol=3 | stopped by hand (ss_cold had stopped) | stopped at 25.69 us after 21.1 min (about 1,330 accepted points a cycle) | stopped by hand |
| reltol 1e-3 in the deck | stopped at 2.552 us | stopped at 7.244 us | stopped at 6.452 us |
| reltol 3e-4 in the deck | stopped by hand | stopped at 12.01 us | stopped by hand |

On gain_ab (tt, to 8 us): trtol 20 stopped at 0.99 us (node vcm); a 2 ns cap on the step went
through with 18,608 accepted points (15 % fewer) and 94,933 iterations (6 % fewer), not taken.

What the project changed for CI's time: gain_ab reads the same 8 A and 8 B cycles a polarity in 56
cycles (was 66); the drawn core's extracted gain_ab ends after its loop-D segments (44 cycles); the
drawn gain2's transmission gates are drawn as fewer, wider fingers (820 extracted MOS, was 1,208);
make signoff runs the drawn core's configuration at nice 10 on 3 cores. adc_dc, about 95 min a
corner on a free core, now sets CI's time: CI's run of commit 7e4a397 took 105.1 min here (adc_dc
101.6-104.7 min a corner; Whole circuit, above), against 140.8 min for 9bc2ee7.

### gain_ab (nominal, --samples 0)

| corner | VDD | result |
|---|---|---|
| tt | from the source | gain_a 1.99793, gain_b 1.99794, gain_err_pct 0.103 (row 0.2: met nominally), held-D 0.104 %, grounds' differential at RE's fall 0.13 mV, VICM 0.360 V with 32 mV of ripple over the read cycles, vgcm_step -1.07 mV; about 17 min |
| tt, ss_cold, ff_hot | through 0.5 ohm, 200 pF | stopped with "timestep too small" at node vdd at 14.3, 2.95 and 6.84 us |

CI's run of commit 741d865 (`.ci/run`, gain_ab with 8 fixed-seed mismatch samples a corner, VDD from
the source; the circuit is that of the final commit):

| corner | gain_err_pct over the samples | row (0.2 %) |
|---|---|---|
| tt | 0.098 to 0.111 (7 samples; sample 8 stopped with "timestep too small" at node vcm, 19.5 us) | met in every completed sample |
| ss_cold | 0.34 to 0.92 (7 samples; sample 5 stopped at node vcm, 12.3 us); sample 1: gain_a 1.98755, gain_b 1.98757, grounds' differential 0.17 mV | missed |
| ff_hot | 0.100 to 0.111 (8 samples) | met |

At ss_cold both cycles read equally low, so the error is not the capacitors' mismatch; the likeliest
cause (not yet isolated) is settling: gain2's phase-1 paths and ota_g2's GBW at ss_cold are short of
their budgets (sw_path, stab_g2 ugf_mhz).

An earlier run of the new bench (8 samples at tt, old switches and plain OTA, unbuffered VICM) read
+0.94 to +1.50 %: the R slot's memory (docs/design-notes.md, gain stage, attempt 3).

### gain_ab with mismatch, after ota_g2's reset switch (8 samples a corner)

`signoff sim signoff/argent_delta.toml gain_ab --corner ss_cold,ff_hot -j 4` on commit c134cc0 (ota_g2 with
1.64 pF Miller capacitors and its reset switch; VDD from the source), 2026-12-24, schematic, about 20-30
min a sample on one core:

| corner | gain_err_pct over the completed samples | stopped | row (0.2 %) |
|---|---|---|---|
| ss_cold | 0.0093 to 0.0262 (samples 1, 2, 3, 5, 6, 8) | samples 4 and 7: "timestep too small" at node vcm, 2.156 and 5.755 us | met in every completed sample |
| ff_hot | 0.0367 to 0.0417 (samples 1-5, 7, 8) | sample 6: the same, 4.889 us | met in every completed sample |
| tt | 0.0232 to 0.0257 (samples 1-5 of an earlier run, before the drawn leaves lost their wire-load stand-ins; gain_a and gain_b about 1.9995) | samples 6-8 not completed (the run was lost) | met |

Nominal (--samples 0): ss_cold 0.018 %, tt 0.025 % (1.64 pF ota_g2); tt 0.027 % with the 4.5 pF
ota_g2 (1307 s). The stretch goal of 0.05 % is met by every completed sample. The stops are the
simulator's (signoff-notes' Newton divergence at a clock edge); the row was then pending with a 'tool:'
reason. The samples of the 4.5 pF ota_g2 are CI's run below, where ss_cold misses.

### gain_ab with mismatch, the 4.5 pF ota_g2 (CI's run of commit 9bc2ee7, 8 samples a corner)

| corner | gain_err_pct of the samples that completed | stopped ("timestep too small", node vcm) |
|---|---|---|
| tt | 0.0252-0.0303 (samples 2, 3, 5-8) | samples 1 (at its operating point) and 4 |
| ss_cold | 0.0236-0.2360 (1-5, 7, 8): 0.147, 0.135, 0.136, 0.236, 0.127, 0.024, 0.191 | sample 6 |
| ff_hot | 0.0369-0.0418 (1-4, 6-8) | sample 5 |

ss_cold sample 4 misses the row (0.2 %); with the 1.64 pF ota_g2 the same seeds read 0.009-0.026 %
at ss_cold. Pending (gain_err; docs/design-notes.md).

CI's run of commit 7e4a397 (the 56-cycle deck, 2026-12-24): tt 0.0253-0.0303 (samples 2, 3, 5-8;
1 and 4 stopped as before), ss_cold 0.147, 0.135, 0.236, 0.127, 0.024, 0.191 (samples 1, 2, 4, 5, 7,
8: the same figures; sample 3 now stops at 21.69 us at node vcm, sample 6 at 8.42 us), ff_hot
0.0369-0.0418 (samples 1-4, 6-8; 5 stopped at 6.06 us). Held-D within 0.002 % of the loop-D figure
in every sample. 11-14 min a sample with the machine full.

### Blocks (schematic)

| bench | figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|---|
| stab_g2 (gain2's switch devices in every network; ota_g2 with 4.5 pF Miller capacitors, commit 6b6d1d8, 2026-12-24) | pm_ota_deg, pm_cmfb_deg (amplify phase) | 76.1, 71.6 | 72.4, 73.0 | 74.0, 69.4 | >= 60, >= 55 |
| stab_g2 (same run) | pm_ota_ph1_deg, pm_cmfb_ph1_deg | 82.2, 72.1 | 88.6, 70.6 | 79.5, 69.7 | printed |
| stab_g2 (same run) | a0_db | 77.8 | 79.9 | 76.2 | budget 72 dB: met |
| stab_g2 (same run) | fu (MHz), iota_ua | 27.7, 472.6 | 20.0, 282.8 | 35.3, 711.0 | architecture's 30 MHz budget missed at tt and ss_cold; its 350 uA for ota_g2 exceeded (for the noise: docs/design-notes.md) |
| stab_g2 (the 1.64 pF ota_g2, commit 97555dd, same day) | pm_ota_deg, pm_cmfb_deg; a0_db; iota_ua | 75.6, 66.4; 76.9; 327 | 72.8, 69.3; 79.2; 196 | 73.3, 63.0; 75.3; 491 | before the noise revision |
| stab_i1 | pm_ota_deg, pm_cmfb_deg; ph2 | 82.6, 90.2; 79.5, 86.2 | 86.6, 92.6; 85.0, 96.1 | 80.6, 89.5; 76.9, 86.3 | met |
| stab_i1 | a0_db | 71.0 | 75.0 | 62.9 | budget 60 |
| stab_i2 (two-stage ota_i2, commit after 6b6d1d8, 2026-12-24) | pm_ota_deg, pm_cmfb_deg; ph2 | 79.1, 95.4; 70.6, 95.5 | 97.7, 98.1; 69.7, 90.6 | 74.5, 93.7; 65.2, 93.2 | met |
| stab_i2 (same run) | a0_db | 65.3 | 66.0 | 61.8 | budget 50: met |
| stab_i2 (the folded-cascode ota_i2, 2026-12-23) | pm_ota_deg, pm_cmfb_deg; a0_db | 89.8, 85.3; 52.1 | 106.8, 96.2; 54.0 | 87.7, 84.7; 47.7 | a0 missed at ff_hot then |
| swing | g2_margin_mv, g2_gain_027_db | 105.8, 76.0 | 75.1, 77.6 | 138.7, 74.1 (separate run) | swing_g2 >= 0 at ss_cold: met |
| swing | i1_margin_mv, i2_margin_mv (folded-cascode ota_i2) | 90.5, 56.5 | 50.8, 29.9 | 134.6, 94.0 | met |
| swing (two-stage ota_i2, 2026-12-24) | i2_margin_mv, i2_a0_db | 166.4, 65.3 | 141.9, 66.0 | 180 (the bench's 450 mV cap), 61.8 | met |
| swing (4.5 pF ota_g2, 2026-12-24) | g2_margin_mv, g2_gain_027_db | 106.3, 76.9 | 75.4, 78.6 | 138.8, 74.9 | met |
| bias_start | t_settle_us | 0.204 | 0.272 | 0.074 | <= 2 |
| bias_start | vicm_v, vicm_settle_us, vicm_recover_mv | 0.360, 1.66, 0.094 | 0.330, 2.06, 0.31 | 0.386, 1.27, 0.099 | project rows vicm_settle <= 6, vicm_recover <= 1 |
| bias_start | ibias_ua (the block's own) | 26.7 | 16.4 | 39.7 | with the three 10 uA outputs 55.9 at tt (budget 60) |
| clk_order | min_gap_ns, min_gap_tg_ns | 6.86, 6.95 | 9.60, 9.69 | 5.47, 5.62 | project rows >= 3 |
| clk_order | r_width_ns, s1_width_ns, f1_width_ns | 50.4, 129.7, 187.7 | 72.0, 101.7, 184.5 | 39.8, 143.4, 189.2 | printed |
| comp_res | t_res_pos_ns | 0.60 | 1.12 | 0.42 | <= 10 |
| sw_ron | ron_fb_vcm_kohm (outputs to VCM) | 0.094 | 0.892 | 0.074 | sw_ron_vcm <= 1: met |
| sw_ron (folded-cascode ota_i2, 2026-12-23) | path_max_res (worst charge path) | 3.1e-4 | 1.6e-3 | 3.8e-4 | sw_path <= 4.5e-5: missed (pending) |
| sw_ron (two-stage ota_i2, 4.5 pF ota_g2, 2026-12-24) | path_max_res; i2 s / d tau_ns | 6.8e-5; 13.6 / 19.1 | 9.9e-4 (gain2 fb); 20.0 / 25.8 | 6.6e-5 | sw_path <= 4.5e-5: missed (pending) |
| sw_ron | path tau_ns: g2 R / in / fb / fl / v (limit 3.7 / 10.2 / 10.2 / 18.4 / 18.4) | 1.3 / 4.1 / 8.8 / 9.5 / 10.0 | 2.3 / 11.1 / 14.7 / 16.1 / 13.8 | 1.0 / 3.7 / 6.6 / 7.2 / 7.6 | printed |
| sw_ron | path tau_ns: i1 s / d, i2 s / d (limit 18.2 / 18.3) | 9.5 / 17.8, 13.6 / above 18.3 | 15.9 / 17.9, 20.0 / 28.5 | printed in the run log | printed |
| sw_ron | boot_on_margin_mv, boot_junc_max_v | 38.0, 1.44 | 0.98, 1.31 | 63.7, 1.54 | boot_stress >= 0, boot_junction <= 1.6 |
| noise (85 C; commit 6b6d1d8, 2026-12-24) | vn_uv | 12.08 | 11.78 | 12.44 | noise_in <= 13: met |
| noise (same run) | ota_g2_th_uv (phase 2, phase 1), ota_i1_th_uv, ota_i2_th_uv | 7.40 (6.51, 3.52), 3.84, 1.75 | 6.94 (6.10, 3.30), 3.65, 1.63 | 7.93 (6.99, 3.76), 4.03, 1.86 | printed |
| noise (same run) | ota_g2_flicker_uv (chopped; unchopped), ota_i1_flicker_uv | 0.86 (17.1), 5.05 | 0.89 (17.5), 5.17 | 0.83 (17.8), 4.93 | printed |
| noise (same run) | sw_i1_uv, sw_i2_uv | 2.48, 0.43 | 2.35, 0.47 | 2.65, 0.43 | printed |
| noise (the 1.64 pF ota_g2, 2026-12-23) | vn_uv; ota_g2_th_uv | 15.07; 11.60 | 14.50; 10.87 | 15.74; 12.43 | missed then |
| noise (85 C) | kt_g2/i1/i2_uv | 5.07/4.39/1.41 | same | same | printed |

The swing figures at ff_hot are from a separate `signoff sim` run of the same cells on 2026-12-23
(not rerun after the last commit); the rest are the runs named above. clk_order's r_width at ff_hot (39.8 ns) is the shortest R slot;
sw_ron's paths take 36.6 ns for it. sw_ron's path figures use each corner's Ron and the OTAs'
loop time constants typed in from these stab runs (an earlier cut of the bench took them from the
previous OTAs and read 3.8e-5 at worst: docs/design-notes.md).

## The drawn gain stage (signoff/argent_delta_core.toml)

gain2's core (ota_g2, cmfb_g2, the switches with their boosters, the 16-unit common-centroid
capacitor array with its dummy ring) is drawn by layout/gain2_core.py (`make layout`, the GDS is not
committed; layout/gain2.png is its picture). Runs of `ROOT=$PWD signoff run
signoff/argent_delta_core.toml --only drc,lvs,pex` and `signoff sim` on 2026-12-24, on the drawing of
the 4.5 pF ota_g2 (commit 6b6d1d8) unless said:

| check | result |
|---|---|
| DRC (kit deck, through signoff) | clean on all 13 cells (12 leaves and gain2) |
| LVS | matched on all 13 cells |
| PEX (capacitance only) | extracted all 13; gain2 654.66 um x 468.80 um (306,900 um2; capacitor array 91,525 um2, ota_g2 175.65 x 158.70 um, 27,876 um2); the 1.64 pF ota_g2's drawing was 634.6 x 447.0 um with ota_g2 12,606 um2 |
| extracted wiring (sum of wire capacitance per net, tt) | gain2: outputs OUTP/OUTN 758.2/761.4 fF, grounds G2A/G2B 115.1/115.5 fF; ota_g2: AN/AP 45.2/44.7 fF, FN/FP 63.1/64.0 fF. The 1.64 pF ota_g2's drawing: outputs 740/743 fF, grounds 94.4/94.8 fF, capacitor tops 164-168 fF, bottoms 441-451 fF, VINP/VINN 158 fF |
| caps_ratio (extracted capacitor array, tt, `signoff sim signoff/argent_delta_core.toml caps_ratio`, 2026-12-24) | C1a/C1b/C2a/C2b 6.0222/6.0225/6.0226/6.0231 pF, ratio_err_pct 0.0086 (row cap_ratio <= 0.5 %: met); the tops' wiring 139.0-143.1 fF, pair differences 0.74 and 2.33 fF; the planted layout fault reads 25.0 % (below) |
| stab_g2 on the extracted leaves with the wider-finger switches (`signoff sim signoff/argent_delta_core.toml stab_g2 --corner C`, 2026-12-24) | pm_ota_deg 77.29 / 75.40 / 75.13, pm_cmfb_deg 72.87 / 74.11 / 70.77 at tt / ss_cold / ff_hot (rows >= 60, >= 55: met on the leaves; open in signoff while bias is not drawn) |
| stab_g2 on the extracted leaves, the earlier switch leaves (tt, ss_cold, ff_hot) | pm_ota_deg 76.98 / 73.47 / 74.83, pm_cmfb_deg 72.82 / 74.12 / 70.71 (rows >= 60, >= 55: met on the leaves), a0_db 77.77 / 79.93 / 76.23 (`signoff run` of a scratch copy of argent_delta_core with stab_g2 alone, commit 643fc2c, 2026-12-24); the 1.64 pF ota_g2's at tt: 76.2, 68.0. gain2's top-level wiring is not in this bench (the networks are built from the leaves). signoff leaves the rows open because the deck's bias is not drawn (signoff/pending) |
| gain_ab on the extracted gain2 with the transmission gates as fewer, wider fingers (row gain_err <= 0.2 %, nominal; `signoff sim signoff/argent_delta_core.toml gain_ab --corner C`, 44-cycle deck, 2026-12-24) | tt 0.0373 % (gain_a 1.9993, gain_b 1.9992), ss_cold 0.1134 % (2.0024, 2.0021; grounds' common mode 5.76 mV below VICM), ff_hot 0.0500 % (1.9991, 1.9989): met at the three corners on the extracted gain2 (the row stays open in signoff while clkgen, bias, comp and int1's blocks are undrawn). Extraction: 820 MOS, wiring 5,345 fF, outputs 658 / 661 fF, bottoms 408-418 fF; gain2 599.58 x 468.80 um (281,080 um2); DRC, LVS, PEX pass on all 13 cells. 1,540-1,603 s a corner with 2-8 runs on the machine |
| gain_ab on the extracted gain2, the earlier drawing (43 fingers of 4u / 8u in gain2_tg43; row gain_err <= 0.2 %, nominal) | tt 0.0356 % (gain_a 1.99937, gain_b 1.9992), ff_hot 0.0491 % (1.9991, 1.99893), ss_cold 0.3219 % missed (2.00941, 2.00346; grounds' common mode 9.45 mV below VICM); held-D 0.0356 / 0.0491 / 0.3259 %. A CI run of commit 643fc2c (`.ci/run` on a clean clone, 2026-12-24; its argent_delta_core half completed, and the run was then stopped to put these rows in signoff/pending; the extracted gain2 has 1,372 MOS, one a finger, against the schematic's 128): about 100 min a corner with both configurations sharing 8 cores. Pending (docs/design-notes.md, Layout) |

gain2's top-level wiring as lumped loads (a scratch copy of stab_g2 with 740 fF on each output and
94 fF on each ground added, the figures typed in from the 1.64 pF ota_g2's extraction above; that
ota_g2's schematic leaves, 2026-12-24, not committed): pm_ota_deg 73.6 / 70.8 / 71.2 and pm_cmfb_deg 65.2 / 68.2 / 61.6 at tt /
ss_cold / ff_hot; a0 unchanged; fu 26.5 / 19.6 / 33.4 MHz. The rows hold with the drawn wiring's
load; the committed benches do not carry it (signoff/pending: layout).

## Planted faults

Each is a patch that signoff applies to a copy (tests/faults/), aimed at a short bench:

| fault | slip | configuration, bench | caught by | figure |
|---|---|---|---|---|
| fault_circuit | ota_g2's zero-nulling resistors XRZ1/XRZ2 taken to the wrong stage-1 output (AP and AN swapped) | argent_delta, stab_g2 | spec:pm_ota_g2 | pm_ota_deg -5.6 deg at tt (scratch, schematic); -10.5 deg at ss_cold in signoff's fault run (197 s on one core) |
| fault_layout | unit (2,2) of C1a loses its TopVia2, so it drops out of the common centroid | argent_delta_core, caps_ratio (after `make layout`) | spec:cap_ratio | C1a 4.517 pF, ratio error 25.0 % at tt (extracted) |

## gain2's device stress at a 1.2 FS overload (overload_stress, design review N11)

`signoff sim signoff/argent_delta.toml overload_stress --corner ff_hot`, 2026-12-24, schematic: gain2
in the circuit (clkgen, bias, int1 with its comparator) at a held +-1.2 FS input, ff, 1.32 V, the
transient at 85 C and again at -40 C. All 128 MOS of gain2 read (argent/stress.py); a device
counts while its gate-to-source or gate-to-drain voltage (type-signed) is above 0.1 V. Limit VDD +
0.1 = 1.42 V. Wall time 11.7 min for both transients (one thread; 21,984 points at 85 C).

| temperature | largest gate-to-channel | largest \|Vds\| while conducting | margin (held) | last A/B cycles | step cycles |
|---|---|---|---|---|---|
| 85 C | 1.3558 V, XMC of the VCM booster xs1a_cm (gate G at 0.03 V, CT at 1.38 V) | 1.3558 V, XMT of xs1a_cm (G to CT) | 64.2 mV | 64.2 mV | 60.6 mV |
| -40 C | 1.3556 V, XMC of xs1a_cm | 1.3634 V, XMPD of xs1a_cm (P at 1.379 V, CBOT at 0.015 V, V1 rising at 0.52 V) | 56.6 mV (the row) | 56.6 mV | 56.8 mV |

Only the four VCM boosters' devices go past VDD: XMC, XMT, XMPD, XMD, XMG and XMPU at 1.34-1.36 V
at both ends. Every other MOS of gain2 stays within 1.323 V: the static power-down and RST
inverters' devices at the rail, the flip TGs at 1.04-1.14 V gate-to-channel, the top switches at
0.99-1.11 V, the input and feedback TGs at 0.84-0.88 V, ota_g2's output devices at 1.09-1.14 V
|Vds|. The post-processor's figures were recomputed from the run's tables (85 C and -40 C) for XMC and
XMPD of xs1a_cm, an input TG, an RE switch and ota_g2's input and output devices, and agree.

The table above is the 1.64 pF ota_g2's run. With the 4.5 pF ota_g2 and the two-stage ota_i2 (commit
643fc2c, the same command, 2026-12-24, schematic, one thread on a machine shared with CI, about 22
min): stress_margin_mv 56.50 mV at -40 C (stress_vds_max 1.3635 V), 64.27 mV at 85 C (1.3557 V),
step cycles 56.47 / 61.61 mV; 128 MOS read. The row holds.

## Crossings (make crossings, outside CI; schematic)

### This revision (the 4.5 pF ota_g2, the two-stage ota_i2)

scripts/crossings.sh's commands (`signoff sim crossings/crossings.toml BENCH --corner ...`, one thread
each) on a clean clone of commit 643fc2c, 2026-12-24, run one at a time beside CI's run (gain_ab two at
a time): each block's shortest bench at ss_cold at 85 C, ff_hot at 1.08 V, ss MOS with bcs passives
(ss_cold_bcs) and ff MOS with wcs passives (ff_hot_wcs).

| bench | row | ss_cold, 85 C | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| bias_start | bias_start (us, <= 2) | 0.134 | 0.131 | 0.222 | 0.183 |
| bias_start | vicm_settle (us, <= 6) | 4.01 | 3.62 | 1.27 | 1.66 |
| bias_start | vicm_recover (mV, <= 1) | 0.524 | 0.148 | 0.109 | 0.081 |
| clk_order | clk_gap / clk_gap_tg (ns, >= 3) | 9.04 / 9.10 | 5.73 / 5.90 | 7.07 / 7.20 | 7.76 / 7.93 |
| comp_res | comp_resolve (ns, <= 10) | 0.97 | 0.58 | 1.11 | 0.42 |
| stab_g2 | pm_ota_g2 / pm_cmfb_g2 (deg, >= 60 / 55) | 74.3 / 70.7 | 71.7 / 68.3 | 66.7 / 70.0 | 80.0 / 73.1 |
| stab_i1 | pm_ota_i1 / pm_cmfb_i1 (deg) | 85.0 / 91.8 | 81.4 / 90.5 | 84.1 / 92.1 | 82.8 / 89.7 |
| stab_i2 | pm_ota_i2 / pm_cmfb_i2 (deg) | 80.2 / 96.2 | 75.8 / 94.1 | 89.0 / 94.2 | 80.7 / 97.5 |
| sw_ron | sw_ron_vcm (kohm, <= 1) | 0.153 | 0.116 | 0.892 | 0.064 |
| sw_ron | boot_stress (mV, >= 0) / boot_junction (V, <= 1.6) | 14.5 / 1.32 | 65.6 / 1.26 | 1.99 / 1.26 | 57.6 / 1.596 |
| sw_ron | sw_path (<= 4.5e-5) | 2.4e-4 missed | 1.7e-4 missed | 9.9e-4 missed | 6.6e-5 missed |
| swing | swing_g2 margin (mV, >= 0) | +25.1 | +27.4 | +75.4 | +138.8 |
| swing | swing_i1 margin (mV) | +3.6 | +39.0 | +87.2 | +96.1 |
| swing | swing_i2 margin (mV) | +90.1 | +79.8 | +141.9 | +180.0 |
| gain_ab | gain_err (%, <= 0.2; nominal) | 0.0375 (gain_a = gain_b = 1.9992) | 0.0603 (1.9988) | stopped in ngspice at 13.49 us ("timestep too small", node vcm), no figure | 0.0401 (1.9992) |

Every row that gave a figure is met at every crossing but the project row sw_path (pending, as at
the three corners). gain_ab at ss_cold_bcs stopped in the installed ngspice with "timestep too small"
at node vcm at 13.49 us (the Newton divergence that stops four of gain_err's samples) and gave no figure.
The swing bench's operating point converges at ss_cold_bcs on this revision (it did not on commit
955b4cd, below), so that crossing's swing rows are judged now: met.

### Commit 955b4cd (the 1.64 pF ota_g2, the folded-cascode ota_i2)

`make crossings` (scripts/crossings.sh, crossings/crossings.toml) on a clean clone of commit 955b4cd,
2026-12-24, 4 jobs at a time: each block's shortest bench at ss_cold at 85 C, ff_hot at 1.08 V, ss
MOS with bcs passives (ss_cold_bcs) and ff MOS with wcs passives (ff_hot_wcs). The gain_ab runs of
that batch were killed before they finished (their circuit was superseded by ota_g2's reset switch the same
morning) and gave no figure; they are to be run again on the new circuit.

| bench | row | ss_cold, 85 C | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| bias_start | bias_start (us, <= 2) | 0.134 | 0.131 | 0.222 | 0.183 |
| bias_start | vicm_settle (us, <= 6) | 4.01 | 3.62 | 1.27 | 1.66 |
| bias_start | vicm_recover (mV, <= 1) | 0.524 | 0.148 | 0.109 | 0.081 |
| clk_order | clk_gap / clk_gap_tg (ns, >= 3) | 9.04 / 9.10 | 5.73 / 5.90 | 7.07 / 7.20 | 7.76 / 7.93 |
| comp_res | comp_resolve (ns, <= 10) | 0.97 | 0.58 | 1.11 | 0.42 |
| stab_g2 | pm_ota_g2 / pm_cmfb_g2 (deg) | 83.6 / 71.9 | 82.3 / 68.4 | 81.4 / 69.9 | 88.1 / 73.6 |
| stab_i1 | pm_ota_i1 / pm_cmfb_i1 (deg) | 85.0 / 91.8 | 81.4 / 90.5 | 84.1 / 92.1 | 82.8 / 89.7 |
| stab_i2 | pm_ota_i2 / pm_cmfb_i2 (deg) | 93.5 / 87.9 | 89.0 / 85.5 | 105.3 / 93.8 | 88.5 / 85.4 |
| sw_ron | sw_ron_vcm (kohm, <= 1) | 0.153 | 0.116 | 0.892 | 0.064 |
| sw_ron | boot_stress (mV, >= 0) / boot_junction (V, <= 1.6) | 14.5 / 1.32 | 65.6 / 1.26 | 1.99 / 1.26 | 57.6 / 1.596 |
| sw_ron | sw_path (<= 4.5e-5) | 2.4e-4 missed | 1.7e-4 missed | 1.6e-3 missed | 3.8e-4 missed |
| swing | swing_g2 margin (mV, >= 0) | +24.1 | +27.4 | -219.8 (see below) | +138.7 |
| swing | swing_i1 margin (mV) | +3.6 | +39.0 | +0.15 (see below) | +96.1 |
| swing | swing_i2 margin (mV) | -36.4 missed | -13.3 missed | -189.8 (see below) | +83.8 |

stab_g2 rerun at the four crossings with gain2's switches in the networks and the 1.64 pF ota_g2 (commit c134cc0; `signoff sim
crossings/crossings.toml stab_g2 --corner ...`, 2026-12-24, schematic, about 35 s each):
pm_ota_deg / pm_cmfb_deg / a0_db 74.9 / 66.5 / 73.8 (ss_cold, 85 C), 71.8 / 62.1 / 73.6 (ff_hot,
1.08 V), 67.6 / 65.0 / 79.1 (ss_cold_bcs), 78.8 / 68.1 / 75.1 (ff_hot_wcs): rows met at every crossing.

Swing rerun at the two hot low-supply crossings on this revision (`signoff sim crossings/crossings.toml
swing --corner ss_cold --at temp=85`, and `--corner ff_hot --at vdd=1.08`, 2026-12-24, schematic, 4 min
each): swing_g2 +24.1 / +27.4 mV, swing_i1 +3.6 / +39.0 mV, swing_i2 -36.4 / -13.3 mV (missed; ota_i2's
range 233.6 / 256.7 mV, a0 49.4 / 45.5 dB); ota_g2's gain at +-0.27 V a side 71.65 / 71.56 dB, short of
the review's 72 dB (N9). With the 4.5 pF ota_g2 (commit 6b6d1d8, same runs again): swing_g2 +25.1 /
+27.4 mV and ota_g2's gain at +-0.27 V a side 72.56 / 72.35 dB (N9's 72 dB met there); swing_i1 and
swing_i2 unchanged. With the two-stage ota_i2 (2026-12-24, schematic): swing_i2 +90.1 / +79.8 mV (range
360.1 / 349.8 mV), i2_a0_db 63.9 / 61.0 dB, stab_i2 pm_ota 80.2 / 75.8 and pm_cmfb 96.2 / 94.1 deg:
met at both crossings.

- sw_path misses at every crossing, as at the three corners (signoff/pending: sw_path).
- swing_i2 misses at ss_cold, 85 C and at ff_hot, 1.08 V: ota_i2's output range is short of 0.3 V a
  side there (pending: crossings).
- At ss_cold_bcs all three OTAs read exactly 80.2 mV for their negative range, which is one sweep
  step: the bench's shared operating point failed to converge at -85 mV (gmin and source stepping
  warnings and "singular matrix: check node xg2.zn" in the run's log), and the bench then marks every
  OTA's reading bad. That crossing's swing figures are the bench's failure, not the OTAs'; the bench
  needs its sweep to converge there before the crossing can be judged (pending: crossings).
- sw_ron_vcm reads 0.89 kohm of its 1 kohm at ss_cold_bcs (0.15 kohm or less at the others).

## Previous revision (the first circuit, the sequencer in d_cosim)

### Whole circuit (adc_dc, pd_current), previous revision

adc_dc runs the whole modulator from EN low with the bias at zero current: every analog block as
transistors, the sequencer as its synthesised gate-level netlist in d_cosim (Icarus; cells/
seq_cosim.sp) driving the stages through kit buffers, every bench source through its source
impedance, +0.25 FS DC, 108.8 us (VALID plus 256 cycles), the configuration's gear and reltol 1e-4
with a 1 ns print step. Runs: `signoff sim signoff/argent_delta.toml adc_dc --corner C` on this
machine, 2026-12-23, one thread each, six ngspice runs sharing 8 cores. All three completed in the
installed ngspice 45 with no "timestep too small" (schematic):

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time | accepted points | row |
|---|---|---|---|---|---|---|
| tt | 0.509 (0.24491) | 6.733 | 330.7 | 62.4 min (3743 s) | 390,165 | dc_typ, dc_all, wake, idd_active met |
| ss_cold | 12.561 (0.12439) | 6.733 | 189.2 | 64.3 min (3859 s) | 403,152 | dc_all missed (pending); wake met |
| ff_hot | 0.254 (0.24746) | 6.733 | 515.0 | 61.1 min (3663 s) | 388,105 | dc_all, wake met |

CI's run of this revision (`.ci/run` on a clean clone, `signoff run`, 8 cores shared by every
bench) gave the same figures and the same point counts. adc_dc took 67.1 min at tt (4024 s),
68.8 min at ss_cold (4126 s) and 65.9 min at ff_hot (3953 s), and the whole of CI took 68.9 min
(4131 s), against the 30-minute aim.
Accepted points are ngspice's data rows of the run (its log). About 1,430 points a cycle at about
9.6 ms a point. Devices in the run, counted from the netlist that signoff assembled (sg13_lv MOS,
kit cells included): clkgen 169, gain2 98 (ota_g2 25, cmfb_g2 19), int1 71, int2 68, comp 35,
bias 19, the sequencer's two output buffers 8 (its logic runs in Icarus), adc_top's own inverters
and DOUT buffer 8: 476 in all, against about 780 with the sequencer's 302 as kit transistors.
The architecture's budget of 25 minutes a corner on one core (and the 15-minute aim) is missed by
a factor of about 2.5 (docs/design-notes.md, Simulation: run time).

What changed against the first circuit's runs, which all stopped with "timestep too small" (tt at
18.76 us, ss_cold at 1.84 us, ff_hot at 4.50 us, CI): the sequencer's 302 MOS left the Newton
matrix (d_cosim), and nothing else in the circuit or the solver settings. The figures are close to
those of earlier diagnostic runs of the first circuit, with the sequencer as transistors, in an
ngspice rebuilt to restore the last converged solution before retrying a cut step (a diagnosis,
not a tool of this project): 0.47, 12.3 and 0.27 % FS; idd 331, 189, 516 uA.

A scratch bench run in the same session (the whole circuit with the loop opened at D, D forced to a
repeating pattern of mean +0.25, the DC mean read from int1's drift over 32 cycles; 22 us, 13 min
a corner; not in the configuration, kept in the history as benches/adc_open.sp) gave 0.358, 12.08
and 0.242 % FS and the same idd and t_valid: within 0.15 % FS of the closed loop.

pd_current, ff_hot: ipd_ua 1.73 (VDD 1.07 uA with the clock held high, 1.08 uA held low; 0.65 uA from
VCM, which the stages' reset switches still tie to the OTA outputs while RST is high; references
and inputs below 0.2 nA each). Run time 2.5 min.

### Blocks (schematic), previous revision

| bench | figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|---|
| stab_g2 | pm_ota_deg (amplify phase) | 87.4 | 87.6 | 87.0 | >= 60, met |
| stab_g2 | pm_cmfb_deg (amplify phase) | 90.4 | 90.9 | 90.2 | >= 55, met |
| stab_g2 | pm_ota_ph1_deg, pm_cmfb_ph1_deg | 86.0, 85.6 | 85.8, 78.8 | 84.9, 86.0 | printed |
| stab_g2 | a0_db, ugf_mhz | 53.2, 31.8 | 55.4, 24.4 | 52.1, 41.5 | budget 70 dB, 30 MHz: missed |
| stab_i1 | pm_ota_deg, pm_cmfb_deg | 98.0, 93.5 | 112.4, 100.1 | 93.4, 91.5 | met |
| stab_i1 | pm_ota_ph2_deg, pm_cmfb_ph2_deg | 114.3, 108.8 | 66.2, 80.7 | 95.5, 95.0 | printed |
| stab_i1 | a0_db | 67.4 | 70.8 | 61.3 | budget 60 dB |
| stab_i2 | pm_ota_deg, pm_cmfb_deg | 101.6, 91.7 | 79.6, 97.4 | 91.7, 87.0 | met |
| stab_i2 | a0_db | 52.1 | 54.0 | 47.7 | budget 50 dB: missed at ff_hot |
| bias_start | t_settle_us | 0.075 | 0.129 | 0.098 | <= 2, met |
| bias_start | iout_ua (each output), vicm_v | 9.75, 0.358 | 5.90, 0.326 | 14.6, 0.382 | printed |
| noise (85 C) | vn_uv | 31.6 | 31.9 | 32.3 | <= 13, missed |
| noise (85 C) | kt_g2/i1/i2_uv | 6.22/4.39/1.41 | same | same | printed |
| noise (85 C) | ota_g2/i1/i2_th_uv | 6.51/4.65/1.63 | 6.18/4.37/1.39 | 6.89/4.93/1.77 | printed |
| noise (85 C) | ota_g2/i1_flicker_uv | 24.1/17.1 | 24.4/17.4 | 25.0/16.8 | printed |
| clk_order | min_gap_ns | 5.52 | 7.24 | 4.59 | project row >= 3, met |
| clk_order | r_width_ns | 46.8 | 61.0 | 38.2 | printed |
| comp_res | t_res_pos_ns | 0.60 | 1.12 | 0.42 | project row <= 10, met |
| sw_ron | ron_sig_vcm_kohm (4u/8u TG) | 1.08 | 18.7 | 0.40 | printed |
| sw_ron | ron_fb_vcm_kohm (8u/16u TG) | 0.51 | 7.21 | 0.20 | project row <= 1: missed at ss_cold |
| sw_ron | ron_top_kohm (4u NMOS at VICM) | 0.30 | 0.63 | 0.23 | printed |

| bench | figure | ss_cold | row |
|---|---|---|---|
| swing | g2_margin_mv, g2_edge_gain_db (a0 54.1 dB) | -39.3, 38.9 | >= 0, missed |
| swing | i1_margin_mv, i1_edge_gain_db (a0 70.8 dB) | +50.5, 69.2 | >= 0, met |
| swing | i2_margin_mv, i2_edge_gain_db (a0 54.0 dB) | +29.9, 51.6 | >= 0, met |

comp_offset, tt, 12 fixed-seed mismatch samples: offset sigma 3.02 mV (project row <= 10, met),
from -6.25 to +3.25 mV; hysteresis 0.54 mV. swing and comp_offset together took 3.0 min on 4 cores.

### gain_ab, previous revision (gain2 + clkgen + bias, loaded by int1 with a comparator closing its DAC; 8 samples)

| OTA in gain2 | corner | gain_err_pct over 8 samples | gain_a, gain_b | vgcm_step_mv | run |
|---|---|---|---|---|---|
| plain folded cascode (cells/ota_g2.sp) | tt | 0.114 to 0.219 (3 above 0.2) | 1.995-1.999 | 43.6-44.6 | 7.9 min for 8 samples; VDD and references through a source resistance |
| plain folded cascode, CI's run of this revision | tt | 0.100 to 0.174 (7 samples; sample 6 stopped with "timestep too small") | - | - | VDD, VCM and references from the sources |
| plain folded cascode, CI's run | ss_cold | 14.5 to 15.6 (6 samples; 2 stopped) | - | - | the VCM-level switches' 7-19 kohm |
| plain folded cascode, CI's run | ff_hot | 0.39 to 0.54 (8 samples) | - | - | |
| gain-boosted candidate (not in the tree) | tt | 0.456 to 0.627 | 2.008-2.013 | - | 7.1 min |

Nominal (no mismatch), plain OTA, tt, scratch run: gain_a 1.99843, gain_b 1.99827, gain_err_pct
0.083, vgcm_step_mv 43.0, vgcm_off_mv -46.6.
