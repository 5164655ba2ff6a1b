# Design review findings and what guards them

The findings of the plan's first review (O1-O5, L1-L5, B1-B5), each with the bench, test or run
that now guards it in this first cut, or 'open' with its reason. Later cases that held are in
doc/design_review.rst.

| finding | guard | state |
|---|---|---|
| O1 noise estimate reads low | bench `noise`: prints each term (kt_g2_uv, kt_i1_uv, kt_i2_uv with the in-band weight of 16(1-z^-1) computed in the deck, ota_*_th_uv as sampled noise in both of gain2's phases, ota_*_flicker_uv, each with its factor to U from the stage's charge equations as built) and a line saying it is an estimate from .noise plus kT/C | guarded; noise_in missed at ff_hot (see N7) |
| O2 stability in one phase only, no DC on the grounds | benches `stab_g2`, `stab_i1`, `stab_i2`: inductor DC paths on every virtual ground; pm_ota_deg and pm_cmfb_deg in the amplify or integrating phase (the locked rows) and the other phase's margins printed | guarded |
| O3 gain2's virtual-ground level | cells/gain2.sp: in R every top and both grounds go to VICM, every bottom and both outputs to VCM; bench `gain_ab` runs gain2 with clkgen, loaded by int1 with D from a comparator on int1's output, over +-0.9 FS, and prints gain_a, gain_b, gain_err_pct and the grounds' common-mode step from phase 1 to phase 2 (vgcm_step_mv) and offset from VICM (vgcm_off_mv) | guarded; gain_err unmet with mismatch, pending |
| O4 node names | cells and docs/blocks.md name the grounds G2A/G2B, VG1P/N, VG2P/N; U, X1, X2 are outputs only | by the netlists; no separate test |
| O5 full scale defined two ways | argent.decimator (adc_dc's command reads the whole circuit's table through it) with tests/test_decimator.py: bitstreams of both signs and of a known mean, a window from the wrong edge, sampling on the wrong clock edge, a missing file, garbled and short lines, a missing vector, VALID never rising, too few cycles | guarded |
| L1 headroom at 1.08 V, -40 C | bench `swing` at ss_cold with inputs at VICM; bench `sw_ron` prints the signal and VCM switch resistance (project row sw_ron_vcm) | guarded; the switches are 7-19 kohm at VCM at ss_cold, pending |
| L2 R overlapping phase 2 | bench `clk_order`: the least gap between phases that must not overlap (project row clk_gap, >= 3 ns, every corner) and the R slot's width | guarded |
| L3 comparator latch without reset | comp's EN holds precharge and Q = 0 (bench `comp_res` prints en_low_ok); DAC gating on Q1·D·!DB and Q1·DB·!D in clkgen; `adc_dc` starts from EN low; `pd_current` after EN falls | guarded |
| L4 power-down leaves lines floating | PD clamps in every OTA and CMFB; bench `pd_current`: after EN falls, clock held high then low, sums VDD and the magnitudes from VCM, the references and the inputs | guarded |
| L5 near and beyond full scale | `gain_ab` measures the chord over +-0.9 FS; bench `model` clips the integrators' states where `clip` finds their outputs stop following (within 23-68 mV of the rails); make fullscale runs the whole modulator at +-0.9 FS DC and from a 1.2 FS overload back to +0.25 FS | done at tt on e27275c: 0.017 / 0.005 % FS at +-0.9 FS, 0.097 % FS eight cycles after the overload (docs/results.md, Full-scale inputs) |
| B1 gain-stage OTA's gain | `swing` prints each OTA's gain at its swing edge (g2_edge_gain_db ...); `gain_ab` with 8 mismatch samples at every corner | guarded; the plain folded cascode has 53 dB, the gain-boosted candidate 75 dB at the edge (see docs/design-notes.md) |
| B2 CI time | docs/results.md records each whole-circuit run's wall time, accepted points and devices per corner; the sequencer runs in d_cosim | guarded; 61-64 min a corner, so the 15-minute aim is missed (see docs/results.md) |
| B3 OTA noise share | gain2 4 pF per capacitor (16 units of 1 pF), Cs1 2 pF, Cs2 1 pF; `noise` prints every term | guarded |
| B4 phase-2 settling against a charged Cs1 | `gain_ab` loads gain2 with int1 whose DAC follows a comparator, so Cs1 arrives charged to VREF+-(D) in every phase 2 | guarded |
| B5 the R slot | `clk_order` prints r_width_ns (38-61 ns over the corners); `sw_ron` prints the VCM switches' resistance | guarded; at ss_cold the switches miss 1 kohm (pending) |

## Second round (N1-N12, after the first circuit)

State as of this revision's runs (2026-12-23 and 2026-12-24, schematic unless said); docs/results.md has every figure.

| finding | guard | state |
|---|---|---|
| N1 gain_ab read on edges | `gain_ab`: VID at G1E's fall, U at Q2E's fall of the same cycle, 8 A and 8 B cycles per polarity from cycle 10 (VICM buffered), held-D gain (4 A and 4 B cycles per polarity through a kit mux2 on D), 0.5 pF pin capacitance and 500 ohm on each input, every bench source through its impedance | guarded; gain_err is pending (docs/results.md) |
| N2 the R slot's memory | `gain_ab` prints gnd_diff_re_mv (grounds' differential at RE's fall); `sw_ron` prints path_g2_r_res; project row sw_path; ota_g2's reset switch (port RS, driven by R) empties the Miller capacitors' memory of the previous output in the R slot (docs/design-notes.md, gain error attempt 4) | guarded; sw_path pending |
| N3 VICM cannot drive its load | cells/bias.sp: VICM buffer (about 1 kohm at DC, 20 pF); `bias_start` loads VICM as the circuit does (int1's Cf1 during RST, switched 6 pF each cycle) and prints vicm_settle_us and vicm_recover_mv (project rows vicm_settle, vicm_recover); `gain_ab` prints vicm_ripple_mv | guarded |
| N4 weak switches in int1 and int2 | `sw_ron` prints every switch kind of all three stages and each path's residue (path_i1_*, path_i2_*) | guarded; project row sw_path |
| N5 stability benches without the switches | `stab_i1`, `stab_i2`: int1's and int2's networks with the switch devices as built in cells/int1.sp and cells/int2.sp; `stab_g2`: four copies of gain2's networks (amplify and phase 1, each side) with gain2's switch leaves and bootstrapped switches as built, on the schematic (main configuration) and on the extracted leaves (core configuration) | guarded; margins 72.8-75.6 and 63.0-69.3 deg (schematic), 76.2 and 68.0 at tt (extracted leaves); gain2's top-level wiring is not in the bench (pending: layout) |
| N6 floating grounds cancel the e^2 term | bench `model_ideal`: the ideal stages' charge equations with one fixed-seed capacitor draw, rows quad_pos, quad_neg and flip_linear | guarded (model_ideal, 2026-12-26: 4.034 / 3.967, flip 2.016) |
| N7 1/f noise dominates | stage chopping (cells/gain2.sp pair 2 samples VIN crossed in cycle B; cells/int1.sp samples U crossed on F2); gain2 at 6 pF (16 units of 1.5 pF); ota_i1's pair 480 um2 a side; `noise` prints the chopped residue of ota_g2's 1/f (ota_g2_flicker_uv) and the unchopped figure beside it; ota_g2's Miller capacitors 4.5 pF for its sampled thermal noise | guarded; noise_in missed at ff_hot: 13.44 uV, 12.48-12.93 at ss_cold and tt (schematic, 2026-12-25; pending) |
| N8 series switches | `sw_ron`: each path's sum of Ron times C plus the OTA's time constant against its slot (path_*_tau_ns, path_*_res); project row sw_path | guarded |
| N9 OTA gain at the wrong corner | `swing` prints g2's gain at +-0.27 V per side (g2_gain_027_db) at every corner it runs; `stab_g2` prints a0_db | guarded; ota_g2 74.9-78.6 dB at the three corners and 72.35-72.56 dB at 85 C with 1.08 V (crossings); ota_i2 two-stage, 61.0-66.0 dB (schematic, 2026-12-24) |
| N10 R slot follows the passives | crossings/crossings.toml adds ss MOS with bcs passives and ff MOS with wcs passives; `make crossings` | run outside CI on commit 955b4cd (docs/results.md); swing_i2 missed at two crossings and the swing bench unconverged at ss_cold_bcs (pending: crossings) |
| N11 reliability against boosting | `sw_ron`: the booster's per-device maxima with its far side swung 0.1 V to VDD - 0.1 V (boot_gc_on_max_v, boot_vds_on_max_v, boot_junc_max_v, boot_vgb_off_max_v; at ff_hot also at -40 C); project rows boot_stress, boot_junction; `overload_stress`: every MOS of gain2 (128: switches, boosters, ota_g2, cmfb_g2) in the circuit at a held 1.2 FS overload, ff, 1.32 V, 85 C and -40 C, largest gate-to-channel voltage and |Vds| while conducting; project row overload_stress | guarded: 23.6 mV of margin (-40 C, XMC of a VCM booster, gate-to-channel 1.396 V); 37.2 mV at 85 C (the same device); sw_ron 41.6 mV at ff_hot (sw_boot after design review R9, 2026-12-26) |
| N12 simulation cost | docs/results.md records each whole-circuit run's wall time, points and devices | guarded; the 25-minute budget a corner is missed |

## Third round

| finding | guard | state |
|---|---|---|
| R1 noise referred as the published stage | `noise` takes each term to U by the charge equations as built and prints its factor; tests/test_stage.py's known answers (2 and 2) | guarded; noise_in missed at ff_hot (N7) |
| R2 the stage does not settle at ss_cold | `gain_ab` (gain2 alone at the clock contract's minimum widths) prints settle_ph1_u/_g and settle_ph2_u/_g, the change over the last 5 ns of each phase relative to its step | printed; 6.6e-4 (phase 1) and 2.2e-4 (phase 2) at ss_cold against 1e-4, met at tt and ff_hot (docs/results.md); no row holds it yet. sw_ron takes each OTA's loop at the OTA loop contract's minimum, held by rows fc_* on the stab benches, all read at bias's band low end; ota_g2's (fc_g2_*) are met there since bias's IBG2 copies were widened (1.5 % margin at ss_cold, stab_g2, 2026-12-27) |
| R3 the drawn stage's row holds blocks that are not drawn | `gain_ab` holds gain2 alone: clocks at the contract's minimum widths and IB and VICM at bias's band (project rows ib_*_CORNER, vicm_level_CORNER on bias_start) from bench sources, int1's sampling network in the deck; `make gain_cal` compares it with the full-context deck (benches/gain_ab_full.sp) at tt with clkgen's widths | guarded; agreement -0.0006 % at tt (0.01 asked); the drawn core's gain_err met (0.067-0.069 %); stab_g2 also takes IB and VICM from bench sources at the band, so the drawn core's configuration holds no undrawn block |
| R9 samples stop at node vcm | every gain_ab sample is run and counted; a stress set (scratch copies of the nominal deck at reltol 1e-3 with RCM perturbed, docs/design-notes.md) counts stops | fixed in sw_boot (Abo and Gray's order, P moved by a capacitor to CKB, G taken down over CKB's edge; branch r9-boot, 2026-12-26, schematic): the nominal gain_ab runs complete at tt, ss_cold and ff_hot, 24 of 24 samples complete, the stress set stops 0 of 6 at ss_cold and 0 of 6 at tt (the cell as it was: 1 of 6 at each), bench model completes at ss_cold (docs/results.md) |
| R8 the whole-circuit run's time | clkgen cut to the clock contract with fewer devices and gates (159 MOS, was 195); the gain rows on gain2 alone (gain_ab: 144 MOS against 494, about 90 s a sample); docs/results.md records adc_dc's wall time and points a corner and CI's time | open: the clkgen cut did not shorten adc_dc (12 us cuts at tt: 1.7 % less time, the same points a cycle); the 5 ns step cap ran through 12 us at three corners (9 % fewer points) but stopped a whole run at ff_hot; the circuit costs what 7e4a397's did (16 us cuts side by side, 2026-12-27), so CI's 105.1 min then and 135.6 min now here differ by the machine's pace; CI's time in docs/results.md |
