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

What this first cut measures, each figure with the run that made it. "Schematic" means the
hand-written transistor netlists of cells/ with estimated wire loads; nothing is drawn or extracted
yet, and no figure comes from a model. Limits are the specification's (signoff/argent_delta.limits.toml).

| row (limit) | figure | worst over the corners run | run | source |
|---|---|---|---|---|
| dc_typ (<= 1 % FS, tt) | adc_dc.dc_err_pct | 0.509 (met) | adc_dc, tt | schematic |
| dc_all (<= 1 % FS, every corner) | adc_dc.dc_err_pct | tt 0.509, ff_hot 0.254 met; ss_cold 12.56 missed (switches at 1.08 V, -40 C) | adc_dc, tt/ss_cold/ff_hot | schematic |
| wake (<= 10 us) | adc_dc.t_valid_us | 6.733 at every corner (met) | adc_dc, tt/ss_cold/ff_hot | schematic |
| idd_active (<= 800 uA, tt) | adc_dc.idd_ua | 330.7 (met) | adc_dc, tt | schematic |
| idd_pd (<= 5 uA, ff_hot) | pd_current.ipd_ua | 1.73 | pd_current, ff_hot | schematic |
| gain_err (<= 0.2 %, 8 samples) | gain_ab.gain_err_pct | tt 0.100-0.174 (7 samples, 1 stopped), ss_cold 14.5-15.6, ff_hot 0.39-0.54 | gain_ab (CI) | schematic |
| pm_ota_g2 / pm_cmfb_g2 (>= 60 / 55 deg) | stab_g2 | 87.0 / 90.2 | stab_g2, 3 corners | schematic |
| pm_ota_i1 / pm_cmfb_i1 | stab_i1 | 93.4 / 91.5 | stab_i1, 3 corners | schematic |
| pm_ota_i2 / pm_cmfb_i2 | stab_i2 | 79.6 / 87.0 | stab_i2, 3 corners | schematic |
| bias_start (<= 2 us) | bias_start.t_settle_us | 0.129 | bias_start, 3 corners | schematic |
| swing_g2 / i1 / i2 (>= 0 mV, ss_cold) | swing.*_margin_mv | -39.3 / +50.5 / +29.9 | swing, ss_cold | schematic |
| noise_in (<= 13 uV, 85 C) | noise.vn_uv | 32.3 (estimate from .noise plus kT/C) | noise, 3 corners at 85 C | schematic |
| sndr, agree, sqnr_slope, quad_*, flip_linear | model, model_ideal | not built | - | - |
| seq_* (logic bench and flow) | seq_sim, seq_flow | not built | - | - |
| clk_gap (project, >= 3 ns) | clk_order.min_gap_ns | 4.59 | clk_order, 3 corners | schematic |
| sw_ron_vcm (project, <= 1 kohm) | sw_ron.ron_fb_vcm_kohm | 7.21 at ss_cold | sw_ron, 3 corners | schematic |
| comp_resolve / comp_offset_sigma (project) | comp_res, comp_offset | 1.12 ns / 3.02 mV | comp_res 3 corners; comp_offset tt, 12 samples | schematic |

The whole circuit converts at every corner in the installed ngspice (adc_dc runs of 2026-12-23
through `signoff sim`, one corner a run): within 0.51 % FS at tt and 0.25 % at ff_hot, and 12.6 %
low at ss_cold, where the gain stage's switches are too weak. Each run takes about an hour
(docs/results.md). Every row that is not met, and every part not built yet,
stands in `signoff/pending` with its reason; CI prints that list. docs/results.md has the run times and the figures at each corner.

## Commands

Both commands do the whole set-up on a fresh machine (Python test packages from PyPI, the
sequencer's synthesis) and run from the project's root.

    make adc_dc    # the main job: the whole modulator in transistors at the typical corner;
                   # prints dc_err_pct, dc_mean, t_valid_us, idd_ua (about an hour on one core)
    make test      # the tests: pytest, then `signoff run` on each configuration in signoff/
                   # (what .ci/run calls)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`); it is not
part of this repository. `signoff run signoff/argent_delta.toml` runs every bench at the corners of
the locked limits and compares the project's lock copy itself. Only its last line SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure is on the pending list, which this first cut's is.

Other tools used where they lie: ngspice 45 with the kit's PSP models and XSPICE d_cosim, Icarus
Verilog 13, Yosys (read_slang built in),
the IHP SG13G2 kit under $PDK_ROOT, Python 3 with pytest.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file: ota_g2, cmfb_g2, gain2, ota_i1, cmfb_i1, int1, ota_i2, cmfb_i2, int2, comp, clkgen, bias, adc_top; seq_cosim (the sequencer's gate-level view in d_cosim) |
| rtl/ | the wake-up sequencer (SystemVerilog) and its Yosys script |
| scripts/ | yosys2spice.py: the synthesised sequencer as a SPICE subcircuit of kit cells (build/seq/seq.sp, used by pd_current); icarus_cells.py: the kit's cell Verilog without specify blocks, for the gate-level view that runs in d_cosim (build/seq/seq.vvp, used by adc_dc) |
| benches/ | plain ngspice decks, one a bench |
| argent/ | product measurement code: the bitstream decimator behind adc_dc |
| model/ | the stage's charge equations (the behavioural model's first part) |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| docs/ | blocks.md (ports and phases), review.md, design-notes.md, results.md (no datasheet yet: pending) |
| doc/ | design_review.rst: later review cases that held |
| tests/ | pytest tests; tests/cases/ for the project's own test inputs |
