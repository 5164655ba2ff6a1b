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

What this revision measures, each figure with the run that made it (2026-12-23 and 2026-12-24).
"Schematic" means the hand-written transistor netlists of cells/ (estimated wire loads only where a
block is not drawn); "extracted" means gain2's drawn core (layout/gain2_core.py) extracted by
signoff with capacitance only, in signoff/argent_delta_core.toml. No figure comes from a model. Limits are the specification's (signoff/argent_delta.limits.toml).

| row (limit) | figure | worst over the corners run | run | source |
|---|---|---|---|---|
| dc_typ (<= 1 % FS, tt) | adc_dc.dc_err_pct | 0.012 (met) | adc_dc, tt, CI's run of 7e4a397 | schematic |
| dc_all (<= 1 % FS, every corner) | adc_dc.dc_err_pct | 0.097 at ss_cold (met; tt 0.012, ff_hot 0.024) | adc_dc, 3 corners, CI's run of 7e4a397 | schematic |
| wake (<= 10 us) | adc_dc.t_valid_us | 6.733 (met, every corner) | adc_dc, 3 corners, CI's run of 7e4a397 | schematic |
| idd_active (<= 800 uA, tt) | adc_dc.idd_ua | 619.8 (met; 374.0 at ss_cold, 933.8 at ff_hot) | adc_dc, tt, CI's run of 7e4a397 | schematic |
| idd_pd (<= 5 uA, ff_hot) | pd_current.ipd_ua | 2.71 (met) | pd_current, ff_hot | schematic |
| gain_err (<= 0.2 %, 8 samples) | gain_ab.gain_err_pct | ss_cold 0.024-0.236 (6 samples; sample 4 missed, pending), tt 0.025-0.030 (6), ff_hot 0.037-0.042 (7); 5 of 24 samples stop in ngspice at node vcm | gain_ab, CI's run of 7e4a397 (the 4.5 pF ota_g2, the 56-cycle deck) | schematic |
| pm_ota_g2 / pm_cmfb_g2 (>= 60 / 55 deg) | stab_g2 (gain2's switches in every network) | 72.4 / 69.4 (met) | stab_g2, 3 corners, 2026-12-24 | schematic |
| pm_ota_g2 / pm_cmfb_g2, drawn leaves | stab_g2 | 75.1 / 70.8 (met on the leaves; open in signoff while bias is not drawn) | stab_g2 in argent_delta_core, 3 corners, `signoff sim`, 2026-12-24 (the wider-finger switches) | extracted leaves |
| gain_err on the drawn gain2 (<= 0.2 %, nominal) | gain_ab.gain_err_pct | ss_cold 0.113 (met; tt 0.037, ff_hot 0.050), the switches drawn as fewer, wider fingers (0.322 at ss_cold before); open in signoff while the deck's other blocks are undrawn | gain_ab in argent_delta_core, 3 corners, `signoff sim`, 2026-12-24 | extracted gain2, other blocks schematic |
| cap_ratio (project, <= 0.5 %) | caps_ratio.ratio_err_pct | 0.0086 (met) | caps_ratio, tt, 2026-12-24 | extracted |
| DRC, LVS of gain2 and its 12 leaves | signoff drc, lvs | clean, matched | `signoff run signoff/argent_delta_core.toml`, 2026-12-24 | drawn |
| pm_ota_i1 / pm_cmfb_i1 | stab_i1 | 80.6 / 89.5 | stab_i1, 3 corners | schematic |
| pm_ota_i2 / pm_cmfb_i2 | stab_i2 (two-stage ota_i2) | 74.5 / 93.7 | stab_i2, 3 corners, 2026-12-24 | schematic |
| bias_start (<= 2 us) | bias_start.t_settle_us | 0.272 | bias_start, 3 corners | schematic |
| swing_g2 / i1 / i2 (>= 0 mV, ss_cold) | swing.*_margin_mv | +75.4 / +50.8 / +141.9 (met; at 85 C and 1.08 V too) | swing, ss_cold and the crossings, 2026-12-24 | schematic |
| noise_in (<= 13 uV, 85 C) | noise.vn_uv | 12.44 (met; estimate from .noise plus kT/C; stage chopped, ota_g2 with 4.5 pF Miller capacitors) | noise, 3 corners at 85 C, 2026-12-24 | schematic |
| sndr, agree, sqnr_slope, quad_*, flip_linear | model, model_ideal | not built | - | - |
| seq_* (logic bench and flow) | seq_sim, seq_flow | not built | - | - |
| clk_gap, clk_gap_tg (project, >= 3 ns) | clk_order.min_gap_ns, min_gap_tg_ns | 5.47, 5.62 | clk_order, 3 corners | schematic |
| sw_ron_vcm (project, <= 1 kohm) | sw_ron.ron_fb_vcm_kohm | 0.892 at ss_cold (met) | sw_ron, 3 corners | schematic |
| sw_path (project, <= 4.5e-5) | sw_ron.path_max_res | 9.9e-4 at ss_cold (missed: gain2's phase-1 feedback path; int2's integrating path 6.8e-5 at tt) | sw_ron, 3 corners, 2026-12-24 | schematic |
| boot_stress, boot_junction (project) | sw_ron | 0.98 mV of margin at ss_cold; 1.54 V at ff_hot | sw_ron, 3 corners | schematic |
| overload_stress (project, >= 0 mV, ff_hot) | overload_stress.stress_margin_mv | 56.5 (met; -40 C; 64.3 at 85 C), the 4.5 pF ota_g2 (56.6 with the 1.64 pF one) | overload_stress, ff_hot at 85 C and -40 C, commit 643fc2c, 2026-12-24 | schematic |
| vicm_settle, vicm_recover (project) | bias_start | 2.06 us, 0.31 mV at ss_cold | bias_start, 3 corners | schematic |
| comp_resolve / comp_offset_sigma (project) | comp_res, comp_offset | 1.12 ns / 3.02 mV | comp_res 3 corners; comp_offset tt, 12 samples (previous revision) | schematic |

This revision rebuilt the blocks for the corners (docs/results.md): every block's rows hold at the
three corners except the charge-path rule (sw_path); the noise is met since ota_g2's Miller
capacitors grew to 4.5 pF, and ota_i2, now two-stage, holds its swing and gain at 85 C and 1.08 V
too. gain2's core is drawn, DRC clean
and LVS matched, and its extraction runs in stab_g2 and gain_ab (the core configuration): the stage's gain error on the extracted gain2 is 0.037 / 0.113 / 0.050 % at tt / ss_cold / ff_hot since the switches were drawn as fewer, wider fingers (0.32 % at ss_cold before). Two planted
faults (tests/faults/) are caught: a circuit slip by stab_g2 and a drawing slip by caps_ratio. The whole-circuit run
completes at all three corners (dc_all, wake, idd_active met) but takes about 95 min a corner on a free
core, and it sets CI's time (105 min here for the commit CI ran) (docs/results.md, Run time; docs/design-notes.md, Simulation). With the 4.5 pF ota_g2 the stage's gain error with mismatch reaches 0.236 % in one of eight samples at ss_cold (pending). Every row that is not met, and every part not built yet,
stands in `signoff/pending` with its reason; CI prints that list. docs/results.md has the run times and the figures at each corner.

## Commands

Both commands do the whole set-up on a fresh machine (Python test packages from PyPI, the
sequencer's synthesis) and run from the project's root.

    make adc_dc    # the main job: the whole modulator in transistors at the typical corner;
                   # prints dc_err_pct, dc_mean, t_valid_us, idd_ua (about two hours on one core with this revision's blocks)
    make test      # the tests: pytest, then `signoff run` on each configuration in signoff/
                   # (what .ci/run calls)
    make layout    # gain2's core drawn into build/layout/ (GDS, never committed); layout/png.py
                   # draws layout/gain2.png from it
    make crossings # outside CI: each block's shortest bench at the crossings (slow-hot and
                   # fast-hot at 1.08 V, passives against transistors); results to docs/results.md

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`); it is not
part of this repository. `signoff run signoff/argent_delta.toml` runs every bench at the corners of
the locked limits and compares the project's lock copy itself. Only its last line SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure is on the pending list, which this revision's is.
signoff/argent_delta.toml is the whole circuit on the schematic; signoff/argent_delta_core.toml
(kind analog) is gain2's drawn core: DRC, LVS, extraction and its benches on the extracted netlist.

Other tools used where they lie: ngspice 45 with the kit's PSP models and XSPICE d_cosim, Icarus
Verilog 13, Yosys (read_slang built in), KLayout's Python module (the layout script),
the IHP SG13G2 kit under $PDK_ROOT, Python 3 with pytest.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file: ota_g2, cmfb_g2, gain2, gain2_caps (its capacitor array), sw_boot (bootstrapped switch), gain2_tg*/gain2_ns* (gain2's switches at the sizes it uses), ota_i1, cmfb_i1, int1, ota_i2, cmfb_i2, int2, comp, clkgen, bias, adc_top; seq_cosim (the sequencer's gate-level view in d_cosim) |
| layout/ | gain2_core.py: gain2's core drawn with the kit's KLayout PCells, placement and every wire written out in the script, no router (`make layout`); png.py and gain2.png, its picture |
| rtl/ | the wake-up sequencer (SystemVerilog) and its Yosys script |
| scripts/ | crossings.sh: the crossings runs (crossings/crossings.toml adds the two corners where passives move against the transistors); yosys2spice.py: the synthesised sequencer as a SPICE subcircuit of kit cells (build/seq/seq.sp, used by pd_current); icarus_cells.py: the kit's cell Verilog without specify blocks, for the gate-level view that runs in d_cosim (build/seq/seq.vvp, used by adc_dc) |
| benches/ | plain ngspice decks, one a bench |
| argent/ | product measurement code: the bitstream decimator behind adc_dc |
| model/ | the stage's charge equations (the behavioural model's first part) |
| signoff/ | the configurations (argent_delta: the whole circuit; argent_delta_core: gain2 drawn), the locked limits' copy and the pending list |
| docs/ | blocks.md (ports and phases), review.md, design-notes.md, results.md (no datasheet yet: pending) |
| doc/ | design_review.rst: later review cases that held |
| tests/ | pytest tests; tests/cases/ for the project's own test inputs; tests/faults/: the planted faults, patches that signoff applies to a copy |
