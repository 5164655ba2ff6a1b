# Argent-Delta

Argent-Delta is a hard macro for a microcontroller's precision sensor ADC on IHP SG13G2
(sg13_lv MOS, cap_cmim, rppd; 1.2 V +-10 %, -40 to 85 C). A capacitor-mismatch-compensated gain-of-2
switched-capacitor stage feeds a second-order one-bit delta-sigma modulator clocked at 2.56 MHz
(OSR 128, 10 kHz band), over a 0.6 Vpp differential input. The input stage's two capacitor pairs
swap their sampling and storing roles on alternate cycles, so the stage's first-order mismatch error
alternates in sign and the averaged gain is accurate without trimming; the first integrator takes
input and reference on one shared capacitor, so the converter's gain rests on that stage alone.

```
          +-------+  U   +--------+  X1  +--------+  X2  +------+  D, DB
 VIN± --->| gain2 |----->|  int1  |----->|  int2  |----->| comp |---+--> DOUT
          |  x2   |      |  1/16  |      |   x2   |      | SA+SR|   |
          +-------+      +--------+      +--------+      +------+   |
                            ^ VREF±·D       ^ VR8±·D                 |
                            +---------------+-------- D <-----------+
 CLK -> clkgen (R, RE, S1/S2, F1/F2, V1/V2, T1/T2, Q1, Q1E, Q2, Q2E; DAC gating DP/DN)
 EN  -> seq (synthesised to kit cells; gate-level in d_cosim): RST to the stages and comp, VALID
 EN  -> bias (constant-gm, start-up): IB to each OTA, VICM;  EN low powers every block down
```

## Results

What this revision measures, each figure with the run that made it (2026-12-23 to 2026-12-25).
"Schematic" means the hand-written transistor netlists of cells/ (estimated wire loads only where a
block is not drawn); "extracted" means gain2's drawn core (layout/gain2_core.py) extracted by
signoff with capacitance only, in signoff/argent_delta_core.toml. No figure comes from a model except
model_ideal's and model's (source "model"). Limits are the specification's (signoff/argent_delta.limits.toml).

| row (limit) | figure | worst over the corners run | run | source |
|---|---|---|---|---|
| dc_typ (<= 1 % FS, tt) | adc_dc.dc_err_pct | 0.012 (met) | adc_dc, tt, CI's run of e27275c, 2026-12-27 | schematic |
| dc_all (<= 1 % FS, every corner) | adc_dc.dc_err_pct | 0.048 at ss_cold (met; tt 0.012, ff_hot 0.012) | adc_dc, 3 corners, CI's run of e27275c, 2026-12-27 | schematic |
| wake (<= 10 us) | adc_dc.t_valid_us | 6.733 (met, every corner) | adc_dc, 3 corners, CI's run of e27275c, 2026-12-27 | schematic |
| idd_active (<= 800 uA, tt) | adc_dc.idd_ua | 758.8 (met; 458.8 at ss_cold, 1141.4 at ff_hot; 706.1 before bias's wider IBG2 copies) | adc_dc, tt, CI's run of e27275c, 2026-12-27 | schematic |
| idd_pd (<= 5 uA, ff_hot) | pd_current.ipd_ua | 3.10 (met) | pd_current, ff_hot, 2026-12-26 (branch sw-path) | schematic |
| gain_err (<= 0.2 %, 8 samples) | gain_ab.gain_err_pct (gain2 alone, contract clocks, bias band) | ff_hot 0.063-0.064 (met; tt 0.057, ss_cold 0.014-0.020); 24 of 24 samples complete | gain_ab, `signoff sim ... --samples 8`, 3 corners, 2026-12-27, IBG2's band after bias's wider IBG2 copies (docs/results.md) | schematic |
| pm_ota_g2 / pm_cmfb_g2 (>= 60 / 55 deg) | stab_g2 (gain2's switches in every network; IB at bias's band low end, VICM at its high end, from bench sources) | 74.4 at ss_cold / 69.9 at ff_hot (met; 77.3 / 72.0 at tt) | stab_g2, 3 corners, `signoff sim`, 2026-12-27, IBG2's band after bias's wider IBG2 copies | schematic |
| fc_g2_amp_*, fc_g2_ph1_* (project: the OTA loop contract that sw_ron takes) | stab_g2.fd2, fd1 | fd2 15.15 / 10.76 / 19.59 MHz against 14.5 / 10.6 / 18.4, fd1 16.48 / 12.28 / 21.47 against 15.7 / 12.0 / 20.1 at tt / ss_cold / ff_hot (met; 7-12 % short with IBG2 at 10 uA) | stab_g2, 3 corners, `signoff sim`, 2026-12-27 | schematic |
| pm_ota_g2 / pm_cmfb_g2, drawn leaves | stab_g2 (the same deck; no undrawn block in it) | 74.8 at ss_cold / 71.2 at ff_hot (met; 78.1 / 73.3 at tt); fd2 10.54 MHz at ss_cold, under the loop contract's 10.6, which holds the schematic | stab_g2 in argent_delta_core, 3 corners, CI's run of e27275c, 2026-12-27 | extracted leaves |
| gain_err on the drawn gain2 (<= 0.2 %, nominal) | gain_ab.gain_err_pct (gain2 alone) | ff_hot 0.0690 (met; tt 0.0655, ss_cold 0.0271), the R slot's reset switches drawn as the netlist's wide fingers (1.19 at ss_cold with 6u and 4.5u fingers) | gain_ab in argent_delta_core, 3 corners, CI's run of e27275c, 2026-12-27: the configuration SIGNOFF PASS | extracted gain2 |
| cap_ratio (project, <= 0.5 %) | caps_ratio.ratio_err_pct | 0.0086 (met) | caps_ratio, tt, 2026-12-24 | extracted |
| DRC, LVS of gain2 and its 12 leaves | signoff drc, lvs | clean, matched | `signoff run signoff/argent_delta_core.toml`, 2026-12-24 | drawn |
| pm_ota_i1 / pm_cmfb_i1 | stab_i1 (IB at bias's band low end) | 72.7 / 90.9 (ota_i1's tail 70 uA) | stab_i1, 3 corners, 2026-12-26 (branch sw-path) | schematic |
| pm_ota_i2 / pm_cmfb_i2 | stab_i2 (two-stage ota_i2, IB at bias's band low end) | 78.2 / 105.8 (tail 22 uA) | stab_i2, 3 corners, 2026-12-26 (branch sw-path) | schematic |
| bias_start (<= 2 us) | bias_start.t_settle_us | 0.272 | bias_start, 3 corners | schematic |
| swing_g2 / i1 / i2 (>= 0 mV, ss_cold) | swing.*_margin_mv | +75.4 / +49.3 / +100.3 (met; +141.9 for i2 before its tail went to 22 uA; at the four crossings, least +4.0 mV: swing_i1 at ss_cold 85 C) | swing, ss_cold, 2026-12-26 (branch sw-path); make crossings on commit e27275c, 2026-12-27 | schematic |
| noise_in (<= 13 uV, 85 C) | noise.vn_uv | 13.50 at ff_hot (missed, pending; 12.93 tt, 12.43 ss_cold met; 13.33 before bias's wider IBG2 copies, the best figure, 13.44 before branch sw-path's ota_i1); estimate from .noise plus kT/C, ota_g2's terms referred through the stage's charge equations as built (phase 1's ground differential 2 at U, a slow offset 4); unmet after four recorded attempts (docs/design-notes.md) | noise, 3 corners at 85 C, `signoff sim`, 2026-12-27 | schematic |
| sqnr_slope (>= 15 dB/octave), quad_pos / quad_neg (3.6-4.4), flip_linear (1.8-2.2) | model_ideal.sqnr_slope_db, quad_ratio_pos / _neg, flip_ratio | 15.052 (SQNR 84.90 dB at OSR 128, -6 dBFS), 4.034 / 3.967, 2.016 (met; errors at s = 1 %: -8.2e-7, -8.0e-7, 1.08e-2) | `ROOT=$PWD signoff sim signoff/argent_delta.toml model_ideal --corner tt` (runs `python3 -m model.ideal`; no corners), 2026-12-26 | model (ideal loop and stages, numpy) |
| sndr (>= 76 dB, every corner; stretch 80 at tt) | model.sndr_db | 77.73 at ff_hot (met; tt 78.92, stretch missed; ss_cold 79.28; branch sw-path, 2026-12-26) | `ROOT=$PWD signoff sim signoff/argent_delta.toml model --corner C` (runs `python3 -m model.bench`: the block decks at the corner, then the model), tt, ss_cold and ff_hot, 2026-12-26, after design review R9's fix in sw_boot and the model's noise split and stage offsets (commit after the r9-boot merge) | model (parameters from schematic block runs) |
| agree (<= 0.5 % FS) | adc_dc.dc_agree_pct (adc_dc, a command bench: the whole circuit and, beside it, the model's block decks and DC mean) | 0.048 at ss_cold (met; tt 0, ff_hot 0.012) | adc_dc, 3 corners, CI's run of e27275c, 2026-12-27 | model against schematic |
| seq_failures, seq_unknown (<= 0 each) | seq_sim.failures, seq_sim.unknown_outputs (summed over the RTL and the gate netlist) | 0, 0 (met; 1234 checks a view) | `make seq && ROOT=$PWD signoff sim signoff/argent_delta.toml seq_sim --corner tt` (runs `python3 scripts/seq_sim.py`; no corners), 2026-12-26 | RTL and gate-level, Icarus |
| seq_route (0 violations), seq_setup_slow / seq_hold_slow / seq_setup_fast / seq_hold_fast (>= 0 ns, 5 % derate) | seq_flow.drc_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | 0; 194.118 / 0.2917 / 194.775 / 0.1231 ns (met) | `ROOT=$PWD signoff sim signoff/argent_delta.toml seq_flow --corner tt` (runs `sh scripts/seq_flow.sh`: ORFS, then OpenROAD timing at the kit's slow 1.08 V 125 C and fast 1.32 V -40 C views; no corners), 2026-12-26 | routed layout, OpenRCX SPEF |
| clk_gap, clk_gap_tg (project, >= 3 ns) | clk_order.min_gap_ns, min_gap_tg_ns | 3.93, 3.88 (ff_hot) | clk_order, 3 corners, 2026-12-26 (branch sw-path: DP/DN through inv_8/inv_4 for the wider DAC switches) | schematic |
| clock contract: clk_r_slot (>= 28 ns), clk_phase1 (>= 135 ns), clk_phase2 (>= 175 ns), clk_edge (<= 1.5 ns) (project) | clk_order.r_width_ns, s1_width_ns, f1_width_ns, edge_max_ns | 30.9 (ff_hot), 139.4 (ss_cold), 179.8 (ss_cold), 1.09 (ss_cold): met | clk_order, 3 corners, 2026-12-26 (branch sw-path); the four crossings on commit e27275c, 2026-12-27 (met at each) | schematic |
| sw_ron_vcm (project, <= 1 kohm) | sw_ron.ron_fb_vcm_kohm | 0.892 at ss_cold (met) | sw_ron, 3 corners | schematic |
| sw_path (project, <= 4.5e-5) | sw_ron.path_max_res | 3.22e-4 at ss_cold (missed: gain2's phase-1 feedback path; gain2's flip path 1.0e-4 and int1's sampling path, driven by ota_g2, 9.1e-5 also missed), met at tt (3.07e-6) and ff_hot (1.07e-7); int1's and int2's own paths meet the rule at every corner; each OTA's loop at the OTA loop contract's minimum (project rows fc_* on the stab benches, ota_i1's and ota_i2's read at bias's band low end) | sw_ron, 3 corners, `signoff sim`, 2026-12-26 (branch sw-path) | schematic |
| boot_stress, boot_junction (project) | sw_ron | 41.6 mV of margin at ff_hot (53.9 tt, 61.2 ss_cold); 1.523 V at ff_hot (1.548 at 1.32 V, -40 C) | sw_ron, 3 corners, 2026-12-26 (sw_boot after design review R9) | schematic |
| overload_stress (project, >= 0 mV, ff_hot) | overload_stress.stress_margin_mv | 23.6 (met; -40 C; 37.2 at 85 C; a VCM booster's XMC) | overload_stress, ff_hot at 85 C and -40 C, `signoff sim`, 2026-12-26 (sw_boot after design review R9) | schematic |
| vicm_settle, vicm_recover (project) | bias_start | 2.06 us, 0.31 mV at ss_cold | bias_start, 3 corners | schematic |
| comp_resolve / comp_offset_sigma (project) | comp_res, comp_offset | 1.12 ns / 3.02 mV | comp_res 3 corners; comp_offset tt, 12 samples (previous revision) | schematic |

This revision rebuilt the blocks for the corners (docs/results.md): every block's rows hold at the
three corners except the charge-path rule (sw_path) and the noise: referred through the stage's
charge equations as built, noise_in is missed at ff_hot (13.50 uV against 13, met at tt and
ss_cold; 13.33, its best figure, before bias's IBG2 copies were widened for ota_g2's loop contract); the larger Miller capacitance that would meet it grows the gain error at ss_cold, so it
stays unmet after four attempts (docs/design-notes.md). ota_i2, now two-stage, holds its swing and
gain at 85 C and 1.08 V too. The bootstrapped VCM switch (sw_boot) follows Abo and Gray's switch-on
order with its P node moved by a capacitor, which removed the simulation stops of design review R9:
every gain bench completes at every corner. gain2's core is drawn, DRC clean and LVS matched, and
its extraction runs in stab_g2 and gain_ab (the core configuration). gain_ab holds gain2 alone,
clocked at the clock contract's minimum widths (R slot 28 ns, phase 1 135 ns, phase 2 175 ns) with
IB and VICM at bias's band: on the extracted gain2 it reads 0.067 / 0.067 / 0.069 % at tt /
ss_cold / ff_hot, with the R slot's reset switches drawn as the netlist's single wide fingers.
Four planted faults (tests/faults/): a circuit slip caught by stab_g2, a drawing slip by caps_ratio,
a logic slip (the sequencer one cycle early) by seq_sim, and a circuit slip that moves the model's
SNDR (ota_i1's pair without its multiplier: 73.53 / 75.50 / 71.92 dB at tt / ss_cold / ff_hot,
`signoff sim` of bench model on a patched copy, 2026-12-27, after the noise deck's operating-point
start) by bench model. The whole-circuit run
completes at all three corners (dc_all, wake, idd_active, agree) but takes 95-160 min a corner on
one core, depending on the machine's day (129-134 min in CI's run of a506a93, 114.6-118.5 min in that of e27275c for the same points), and it sets CI's time (docs/results.md, Run time;
docs/design-notes.md, Simulation): no circuit change tried shortens it by more than 7 %, so it stays
pending (whole_circuit_time). The behavioural model (model/) meets the ideal loop's and stages' rows
and the SNDR row at every corner from the block runs at the corner; the sequencer meets its Icarus
bench, reset test and OpenROAD flow; the datasheet is docs/datasheet.md. The stage's gain error
with mismatch is met in all 24 samples of the gain-alone bench (0.014-0.064 %). Every row that is
not met, and every part not built yet,
stands in `signoff/pending` with its reason; CI prints that list. docs/results.md has the run times and the figures at each corner.

## Commands

Both commands do the whole set-up on a fresh machine (Python test packages from PyPI, the
sequencer's synthesis) and run from the project's root.

    make adc_dc    # the main job: the whole modulator in transistors at the typical corner, and the
                   # model's DC mean beside it; prints dc_err_pct, dc_mean, t_valid_us, idd_ua,
                   # dc_mean_model, dc_agree_pct (95-150 min on one core, the block decks on a second)
    make test      # the tests: pytest, then `signoff run` on each configuration in signoff/
                   # (what .ci/run calls)
    make layout    # gain2's core drawn into build/layout/ (GDS, never committed); layout/png.py
                   # draws layout/gain2.png from it
    make crossings # outside CI: each block's shortest bench at the crossings (slow-hot and
                   # fast-hot at 1.08 V, passives against transistors), the band's benches with
                   # each crossing's own bias band (bias_start's samples there); results to docs/results.md
    make fullscale # outside CI: the whole modulator (benches/adc_fs.sp) at +-0.9 FS DC and from a
                   # 1.2 FS overload back to +0.25 FS, at tt (three whole runs at once, about 2 h)
    sh scripts/seq_flow.sh  # the sequencer through ORFS (bench seq_flow, in CI): build/seq_flow/;
                   # prints drc_violations and the slow and fast setup and hold slacks (about 2 min)
    make gain_cal  # outside CI: the gain-alone bench (benches/gain_ab.sp) with clkgen's widths
                   # against the full-context deck (benches/gain_ab_full.sp) at tt; prints the difference
    make datasheet # outside CI: the datasheet's model curves (docs/ds_*.png) from the ideal loop

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`); it is not
part of this repository. `signoff run signoff/argent_delta.toml` runs every bench at the corners of
the locked limits and compares the project's lock copy itself. Only its last line SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure is on the pending list. In CI's runs of a383700
and e27275c (2026-12-27) the drawn core's configuration read SIGNOFF PASS: DRC, LVS and extraction of gain2 and
its 12 leaves, cap_ratio, gain_err on the extracted gain2 at nominal matching, and the phase
margins on the extracted leaves. It does not hold the stage's gain error with mismatch on the
extracted layout, nor the loops on gain2's whole extraction (design review R7); both stand in
signoff/pending (layout). The main configuration is open (signoff/pending); in CI's run of
e27275c it read SIGNOFF FAIL on one planted fault that stopped in a block deck instead of moving
sndr, mended in commit 65f8047 (docs/results.md).
signoff/argent_delta.toml is the whole circuit on the schematic; signoff/argent_delta_core.toml
(kind analog) is gain2's drawn core: DRC, LVS, extraction and its benches on the extracted netlist.

Other tools used where they lie: ngspice 45 with the kit's PSP models and XSPICE d_cosim, Icarus
Verilog 13, Yosys (read_slang built in), KLayout's Python module (the layout script),
OpenROAD-flow-scripts in $FLOW_HOME with OpenROAD 26Q2 (bench seq_flow; its `make lvs` is not used),
the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and KLayout's module (klayout, for
tests/test_layout_ties.py).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file: ota_g2, cmfb_g2, gain2, gain2_caps (its capacitor array), sw_boot (bootstrapped switch), gain2_tg*/gain2_ns* (gain2's switches at the sizes it uses), ota_i1, cmfb_i1, int1, ota_i2, cmfb_i2, int2, comp, clkgen, bias, adc_top; seq_cosim (the sequencer's gate-level view in d_cosim) |
| layout/ | gain2_core.py: gain2's core drawn with the kit's KLayout PCells, placement and every wire written out in the script, no router (`make layout`); png.py and gain2.png, its picture |
| rtl/ | the wake-up sequencer (SystemVerilog) and its Yosys script |
| flow/seq/ | the sequencer's ORFS design: config.mk (ihp-sg13g2, CORNERS slow fast on the kit's Liberty, 12 % utilisation, CTS cluster 8, tracks on the cells' grid: make_tracks.tcl, fastroute.tcl) and constraint.sdc (390.625 ns on CLK, EN a false path, outputs within half a period, 5 % derate) |
| scripts/ | gain_cal.sh: make gain_cal's runs (signoff/cal/gain_cal.toml); fullscale.sh: make fullscale's runs (signoff/cal/fullscale.toml) and their decimation; crossings.sh: the crossings runs (crossings/crossings.toml adds the two corners where passives move against the transistors; bias_start's samples at each crossing give the band's benches their band); yosys2spice.py: the synthesised sequencer as a SPICE subcircuit of kit cells (build/seq/seq.sp, used by pd_current); icarus_cells.py: the kit's cell Verilog without specify blocks, for the gate-level view that runs in d_cosim (build/seq/seq.vvp, used by adc_dc); seq_flow.sh: bench seq_flow (ORFS on flow/seq/ into build/seq_flow/, then seq_sta.tcl times the routed design at the slow and the fast corner, one a session, and seq_flow_figures.py prints the figures); seq_sim.py: bench seq_sim, benches/seq_tb.sv built and run in Icarus on the RTL and on the gate netlist |
| benches/ | plain ngspice decks, one a bench; seq_tb.sv, the sequencer's self-checking bench and reset test in Icarus (bench seq_sim) |
| argent/ | product measurement code: the bitstream decimator behind adc_dc |
| model/ | the behavioural model (numpy): stage.py, the stage's charge equations with the grounds' parasitics and the plain flip-around stage; loop.py, the second-order loop (ideal by default; integrator pole and gain, comparator threshold and the states' limits as arguments) and a coherent record's SNDR; ideal.py, bench model_ideal (`python3 -m model.ideal`: sqnr_slope_db 15.052, quad_ratio_pos/neg 4.034 / 3.967, flip_ratio 2.016); blocks.py, the block decks (clip, comp_offset, stab_i1, stab_i2, stab_g2, noise, gain_ab) run at signoff's corner and their figures read; adc.py, the modulator with those parameters (the stage's gain per cycle A/B from gain_ab plus capacitor mismatch through the charge equations with ota_g2's finite gain, chopped stage offset, integrator leak from finite OTA gain, comparator offset, kT/C and OTA noise as two seeded sequences, each integrator's state clipped where clip finds its output stops following its charge) and its triangular-window DC mean for the agreement; bench.py, bench model (`python3 -m model.bench`: sndr_db 78.92 / 79.28 / 77.73 at tt / ss_cold / ff_hot, schematic block runs, 2026-12-27; docs/results.md) |
| signoff/ | the configurations (argent_delta: the whole circuit; argent_delta_core: gain2 drawn), the locked limits' copy and the pending list |
| docs/ | datasheet.md (the preliminary datasheet; its curves ds_*.png made by scripts/datasheet_plots.py), blocks.md (ports and phases), review.md, design-notes.md, results.md |
| doc/ | design_review.rst: later review cases that held |
| tests/ | pytest tests (test_layout_ties.py: every part of the drawn cells' N+ Activ within 20 um of a substrate tie, rule LU.b read for each part, which the kit's deck reads for each shape); tests/cases/ for the project's own test inputs (ties_short.patch, a deliberate test bug that test applies to a copy); tests/faults/: the planted faults, patches that signoff applies to a copy |
