# Design notes: failures met, with cause and fix

Each entry: what failed, why, what changed. Figures name the run (bench, corner) and say schematic,
extracted or model.

## Switches and headroom

- **Transmission gate at VCM, slow and cold.** A TG of Wn 4u / Wp 8u (L 0.13u) measures 18.7 kohm at
  0.54 V at ss, 1.08 V, -40 C (scratch .op sweep of the kit's devices, schematic), against 1.1 kohm at
  0.6 V at tt. The NMOS's threshold with body effect at a 0.54 V source leaves almost no overdrive,
  and the PMOS has none (|Vtp| 0.50 V): the review's "about 0.1 V of NMOS overdrive" does not hold at
  the switch's own source level. A gate driven to 1.7 V brings a 1u NMOS to 0.9 kohm there (a scratch figure only: 1.7 V is
  above the kit's 1.6 V lv ratings, so no switch is driven that way). Cause: a
  1.08 V supply with mid-rail VCM. Fix (open): boosted gate drive for the VCM-level switches of gain2
  and int1, or a lower VCM, before the slow-cold corner can close; the first cut sizes the switches
  for the typical corner. State: replaced by the path-rule sizing below.

- **Switches under the path rule (this revision; benches/sw_ron.sp, schematic, 2026-12-23).** The
  architecture's rule (per charge path: sum of Ron times C plus the driving OTA's time constant at
  most a tenth of the shortest slot, weakest switches at ss, 1.08 V, -40 C) now sizes every switch of
  gain2, int1 and int2. Failures met on the way:
  - A single-finger sg13_lv_pmos wider than about 15 um loses conductance in the kit's model: a
    40u/80u TG read 144 kohm (scratch .op; per-um Ron x2.3 at 20 um and x170 at 40 um, at ss_cold
    and tt). Fix: wide gates as m fingers of 4u/8u or 5u/10u (one model instance each).
  - The kit's lv ratings (sg13g2_moslv_parm.lib: every terminal pair 1.6 V) bound a bootstrapped
    gate: its discharge NMOS has a drain junction and gate-to-drain on the boosted node. At VCM
    (0.66 V at 1.32 V) that allows a boost of 0.71 VDD; a terminal that swings towards VDD (VIN, U,
    X1, up to about 1.0 V at a 1.2 FS overload) would allow 0.44 VDD, weaker than a plain gate. Fix:
    cells/sw_boot.sp (8 MOS, then a 96 fF boot capacitor, boot terminal at VCM) for the bottoms' VCM
    switches only; every switch whose terminals swing is a widened TG. Its conducting gate-to-channel
    maximum is 1.179 V at ss_cold against the VDD + 0.1 V limit of 1.18 V (1 mV of margin; likeliest
    cause, not isolated: CK feedthrough into the top-plate node at CK's rise).
  - Booster details that failed first: a bottom-plate device gated by the boosted gate let the
    bottom plate float (-0.45 V, 1.54 V across a device); the top-plate PMOS's gate taken to the
    terminal gave only 0.54 V of drive (27 ns to 90 %) and put the gate above 1.6 V at ff; a 9 um
    boot capacitor put the gate at 1.61 V at ff_hot. Fixes: gate by CK, gate to the bottom plate,
    8 um capacitor with an 18 um switch (1.54 V).
  - First TG sizes left path residues of 1e-4 to 6e-4 at ss_cold. Fix: sized from the path sums:
    gain2's feedback TG 43 x 4u/8u and flip TG 37 x 4u/8u are wide because ota_g2's own time
    constant (14.1 ns at ss_cold in the amplify phase) takes most of each path's budget.
  - Bench traps: `lt`/`gt` are not valid inside .param (use < and >); `if $v eq name` reads the
    name as a vector (use numeric loop indices); the 10 mV / I scaling to kohm.

## Bias and gain-stage amplifier (schematic, plain ngspice scratch runs and stab_g2/bias_start)

- **Parameter names.** Subcircuit parameters named LN and MIN collide with ngspice's ln() and min()
  ("Formula() error"). Fix: renamed.
- **DC paths in the AC bench.** 100 Gohm and 1 Gohm resistors as DC paths let clamp and switch
  leakage (about 0.3 nA) and gmin drag CMC and the virtual grounds: output common mode 0.03-0.25 V.
  Fix: 1 MH inductors as the DC paths in stab_g2.
- **VICM in power-down.** With VICM clamped to VSS, the replica PMOS and its resistor conducted about
  5 uA at ff_hot. Fix: a PMOS enable switch at the resistor's top.
- **Start-up sense device.** At ss_cold the start-up node sat at 0.33 V, leaving the start-up device
  half on and shifting the core. The 1u/0.5u sense NMOS was too weak with VBN at 0.37 V. Fix: 4u/0.5u
  (7 mV left on the node).
- **Plain folded cascode gain.** sg13_lv NMOS intrinsic gain stays at 25-45 even at L = 2-4 um
  (current rises with L at fixed W/L), so the plain folded cascode stops at 52-55 dB (stab_g2 a0_db:
  53.2 tt, 55.4 ss_cold, 52.1 ff_hot, schematic) against the 70 dB that the 0.2 % gain row needs
  (error about 3.2/A). Fix (in progress): gain-boosted cascodes.

- **VICM without a buffer (this revision, N3; bias_start and scratch gain_ab runs, schematic, tt).** The
  first circuit's VICM came from a replica behind about 214 kohm: in gain_ab it was still rising at
  cycle 19 (0.226 V) and the grounds' common mode sat 46 mV below it; with an ideal VICM the steady
  R slot's net charge is about zero, so the "-44 mV at each R slot" was mostly the grounds dragged
  towards a VICM still rising. Fix: a flipped-voltage-follower buffer in cells/bias.sp (about 1 kohm
  at DC, 20 pF). Failures on the way: with 4 sink units and 3 pull-up units it recovered too slowly
  when pushed up (4.4 mV left one cycle after a 0.8 pC push at ss_cold: the follower sinks only its
  static current); fix 7 and 6 units (0.31 mV). The compensation resistor: 35 kohm left 0.93 mV at
  ss_cold, 50 kohm leaves 0.31 mV with a well-damped 0.94 mV overshoot at ff_hot.
- **ota_i1's flicker noise (this revision, N7; noise bench, schematic, 85 C).** 17.1 uV input-referred
  with a 12 um2 pair. Fix: pair 15 x 8u/2u (240 um2 a side), sinks 5u/5u, PMOS units 5u/2.5u: 5.05
  uV at tt. Side effects: the pair's gate loads int1's output through Cf1 (phase-1 crossover 16.0 ->
  10.7 MHz at tt) and the longer branch sources load CMC (CM loop gain at 10 Hz 18.9 -> 10.3 dB at
  tt, -0.15 dB at ff_hot): margins still met (stab_i1), int1's settling in 145 ns not yet rerun.
- **Scratch runs outside signoff.** Plain ngspice found no PSP model ("Unknown model type
  psp103va"): signoff loads the kit's OSDI files itself; a scratch run needs a .spiceinit with the
  kit's osdi lines. And `signoff sim` empties its --out folder: one folder per corner.

- **ota_g2 as a two-stage Miller OTA (this revision, N9; stab_g2, swing and scratch runs, schematic,
  2026-12-23).** A gain-boosted cascode was set aside: the swing row leaves 0.24 V to each rail at
  ss_cold, one device per side. Failures on the way:
  - Stage 1's output too low at ff_hot: NMOS drivers of W/L 96 put it at 0.22-0.30 V and squeezed the
    NMOS cascode (stage 1 gave 20-30 dB, 48-57 dB in all). Fix: drivers of W/L 24 at L = 0.5 um
    (higher threshold than at L = 1-2 um).
  - A strong-inversion cascode-bias diode stayed at 0.62-0.64 V at every corner while the drivers'
    VGS fell from 0.435 to 0.303 V. Fix: two stacked diodes of the sinks' and cascodes' own units.
  - Width ratios are off in the kit's model: one 16u/2u NMOS carried 36 % more current than
    2 x 8u/2u at the same bias, which left the sinks 30 % short (output common mode 0.385 V at tt).
    Fix: every ratio by m of identical units.
  - The common-mode loop met the VN node's pole (2.8 pF of sink gate): with CMC on half the VN
    branch, 10-13 MHz crossover and 11-22 deg. Fix: CMC on one unit in four, shorter sinks.
  - Miller capacitance to the fold node (indirect compensation) peaked near 100 MHz with under 1 dB
    of gain margin at ff_hot. Fix: plain Miller to stage 1's output with a series rppd.
  - A tail above twice a branch cut a cascode off while slewing (1e-4 settling 131 ns instead of
    113 ns at ss_cold); a longer series resistor brought the zero near the crossover (149-169 ns).
  - The sampled thermal noise was 11.6 uV (against 5.5): the Miller capacitance (1.64 pF), not
    the 5 pF load, sets the noise bandwidth. GBW 27.4 MHz at ss_cold (30 asked; every faster variant
    settled slower). Mended by noise_in's attempt 3 (next entry).
- **noise_in: three attempts (noise, 85 C, schematic).** Attempt 1, plain folded cascode unchopped:
  31.6 uV, mostly 1/f. Attempt 2, stage chopped at the A/B rate with the two-stage Miller ota_g2
  (1.64 pF): 15.07 / 14.50 / 15.74 uV at tt / ss_cold / ff_hot, ota_g2's sampled thermal noise 11.6 uV
  of it. Attempt 3 (commit 6b6d1d8, 2026-12-24): the Miller pair's sampled noise goes as kT/Cc at a
  given GBW, so Cc 1.64 -> 4.5 pF with the input pair's gm 2.76 times (1.126 against 0.409 mS,
  scratch .op at tt; 30 units instead of 8, stage 1's currents 2.5 times), Rz 16u -> 8u: 12.08 /
  11.78 / 12.44 uV (met), ota_g2_th_uv 7.40 / 6.94 / 7.93; stab_g2 72.4-76.1 and 69.4-73.0 deg; gain_ab
  nominal tt 0.027 % against 0.025 %. Failures on the way: with CMC on 1 of the VN branch's 10 units
  the common-mode loop fell to 2.31 MHz and 34.8 dB (6.13 MHz, 42.5 dB before); with 4 of 10 the
  swing bench's operating point failed at tt ("timestep too small" at node cmc_g2 at -0.235 V a
  side); 3 of 10 gives 4.63 MHz and 41.0 dB. Rz swept at tt (stab_g2): 4u 56.8 deg (fails), 6u 66.8,
  8u 76.1, 12u 90.3 with the zero at the crossover (fu 42 MHz read, the slower settling seen before).
  Cost: ota_g2 draws 472.6 uA at tt (282.8 ss_cold, 711.0 ff_hot) against the architecture's 350 uA;
  the whole macro about 621 uA at tt by adding the difference (145.7 uA) to CI's last adc_dc figure
  (474.9 uA), an estimate until CI's adc_dc reads it (row idd_active 800 uA at tt). ota_g2's own term
  is still over the architecture's 5.5 uV; the row is met through the sum.
- **Power-down current after the two-stage OTA (pd_current, ff_hot, schematic).** 45.0 uA with
  the clock held high (1 us after EN falls), 2.7 uA an extra 3 us later: 42.8 uA came from VCM.
  Cause: in power-down the tail and both cascodes are off, stage 1's outputs float at their working
  level and keep the NMOS drivers on, while RST ties the outputs to VCM. Fix: two 0.5u NMOS clamp
  stage 1's outputs to VSS on PD; 2.71 uA (row 5 uA).

- **ota_g2's earlier cuts (moved here from the cell's comments, 2026-12-26).**
  - CMC's share of the VN/VNC branch: with 1 unit of 10 the common-mode loop was slower; with 4 of
    10 the swing bench lost its operating point. 3 of 10 is taken.
  - Drivers at W/L 24: at ff_hot, L = 0.5u gave VGS 0.332 V, 1u 0.303 V and 2u 0.271 V (scratch .op,
    10 uA IB).
  - Rz: 4u read pm 56.8 deg (fails), and 12u brought the zero near the crossover again (stab_g2
    sweep, tt, 2026-12-24). 8u is taken.
  - Power-down: with stage 1's outputs floating, the outputs drew 43 uA from VCM at ff_hot for over a
    microsecond (pd_current, 2026-12-23), so the clamps were added.

## Integrator amplifiers (schematic; stab_i1, stab_i2, swing and scratch transients)

- **ota_i2's swing at 85 C (crossings; swing, stab_i2, sw_ron, schematic, 2026-12-24).** The folded
  cascode ota_i2 missed swing_i2 at ss, 1.08 V, 85 C (-36.4 mV, range 233.6 mV) and at ff, 1.08 V,
  85 C (-13.3 mV), and its a0 was 47.7 dB at ff_hot (budget 50). Cause: every source and cascode runs
  in weak inversion and needs about 4 Ut to saturate, 0.12 V at 85 C; two stacked devices a side
  shared 0.27 V. Fix: a two-stage Miller OTA with a class-A output (NMOS common source against PMOS
  sources on CMC; Cc about 0.29 pF with about 31 kohm), one device of headroom a side: swing_i2
  +141.9 to +180 mV at the three corners, +90.1 and +79.8 mV at the two crossings; a0 61.0-66.0 dB;
  28.3 uA at tt (scratch .op, 30.3 at ff_hot). A failure on the way: weak-inversion output devices
  put stage 1's output at 0.14 V at ff, 85 C, out of its loads' saturation (44 dB); the output devices
  run in moderate inversion. Costs: the common-mode loop crosses at about 4 MHz instead of 14 (CMC
  drives the output sources' gates, several times cmfb_i2's 60 fF), and CMC's leakage is larger (0.37
  nS at tt, 3.0 nS at ff_hot, scratch AC), so the bench's common-mode loop gain at 10 Hz reads -0.6 dB
  at tt and -21.5 dB at ff_hot; the switched-capacitor CMFB refreshes CMC every cycle, which the AC
  bench does not show (not confirmed by a transient yet). CMC sits within 12 mV of V(IB) over the
  corners (estimate), so int2's output common mode sits about that far from VCM.
- **One NMOS cascode is not enough here.** The kit's NMOS gives gm/gds of 20-30 at 0.15-0.4 V, so a
  single cascode gave 48-51 dB. Fix: a double NMOS cascode in ota_i1 and longer sinks (L = 4 um) in
  ota_i2.
- **Gate load on CMC.** Long branch sources (L = 2 um) put about 1 pF on CMC and slowed the CM loop.
  Fix: smaller PMOS units (2u/1u in ota_i1, 1u/0.5u in ota_i2).
- **Cascode bias tracking the resistor corner.** With an ideal IB the resistor-set cascode bias
  followed the rppd corner: at res wcs the sinks got 0.19 V and ota_i2 lost its ss_cold swing. Fix:
  a smaller resistor plus a PTAT step from a denser replica.
- **False operating point in the AC bench.** An unclamped CM servo settled with CMC at 7.9 V and
  the OTA off. Fix: the servo is held inside the rails.
- **1P is pico.** The "large" servo inductor written 1P was a short. Fix: written 1e15.
- **.control pitfalls.** '<' and '>' inside let redirect output, and each op/ac opens a new plot so
  vectors vanish. Fix: lt/gt/eq/and, scalars carried in variables.
- **int1 settling at ss_cold (open).** The DAC step on Cs1's bottom plate reaches the output almost
  directly at the start of phase 1 (about 350 mV differential at the grounds), and the OTA slews it
  back on its 10 uA branch current: 0.18 % left at 145 ns at ss_cold against 0.05 % (scratch
  transient; 0.046 % tt, 0.03 % ff_hot). Next: branch current to 15 uA or more output load.
- **The integrators' loop contract read the OTAs at 10 uA at every corner (stab_i1, stab_i2,
  2026-12-26, schematic).** Cause: the two stab benches pulled each OTA's IB with a fixed 10 uA, while
  bias gives 5.2-6.9 uA at ss_cold and 13.8-15.9 uA at ff_hot (rows ib_i1_*, ib_i2_*); in weak
  inversion the loop follows the current, so the fc_i1_* and fc_i2_* minimums at ss_cold stood 1.5-1.8
  times the circuit's: ota_i2 6.11 MHz at 5.2 uA against 10.99 at 10 uA, ota_i1 7.90 against 12.10
  (holding 11.05 against 17.70). Fix: both benches take IB at the band's low end of the corner, as
  stab_g2 (the bias block) and gain_ab already did; the contract rows were set again from them.
- **sw_path missed on int1's and int2's paths (sw_ron, 2026-12-26, schematic).** Cause: every
  integrator path's OTA loop alone took about a tenth of its slot: int2's phase-1 path (166 ns) was
  25.96 ns at ss_cold (VR8 TG 8.55 kohm + top 1.77 kohm on 1.1 pF, 11.35 ns, and ota_i2's loop,
  14.6 ns at the old contract's 10.9 MHz; the pending list's 21.4 ns was int2's sampling path,
  itself missed at 2.76e-4), int1's DAC path 19.28 ns at ff_hot; with the loops read at bias's real
  IB (above) ss_cold was worse still. Fix, integrators' side only: ota_i2's tail 7 -> 22 units,
  output sources 5 -> 18 units, Rz 120 -> 70 squares (Cc kept); ota_i1's tail 14 -> 28 units with
  its sinks 12 -> 20 units; int2's VR8 TGs 2 -> 12 fingers, its sampling TGs 3 -> 6 fingers, its tops
  2u -> 6u; int1's DAC devices 4u/2u -> 12u/6u, its top into the ground 4u -> 8u; clkgen's DAC lines
  through inv_8/inv_4. Result: int1 and int2 meet the rule at tt, ss_cold and ff_hot (results.md).
  On the way:
  - a larger Rz lifts the loop's crossover through its zero and takes phase 2's margin (beta ~1):
    at a 14-unit tail, 80 / 160 / 200 squares read 13.2 / 18.7 / 26.5 MHz at tt, phase 2 68 / 39 /
    28 deg; the rule's 1/(2 pi f_c) then stands for a loop that a doublet slows, so Rz was kept at
    the value where phase 1 reads 77-80 deg, not the one with the highest crossover;
  - output devices and sources 1.5 times (m 30 / 15, 14-unit tail, Cc 12u) left phase 2 at 55.1 deg
    against 55.7 (tt): the output pole is not what limits it;
  - ota_i1's tail at 36 units (90 uA) gave 12.9 MHz at ss_cold against 11.3 at 28: the pair (480 um2
    a side, kept for 1/f) leaves weak inversion, and a0 fell to 61.7 dB at ff_hot;
  - the wider int2 switches lowered stab_i2's crossover at ss_cold from 11.76 to 10.33 MHz (16-unit
    tail): the old switches' resistance had hidden part of Cs2 from the ground near the crossover,
    so the tail went on to 22 units;
  - with those switches clkgen's DP/DN NOR3 gave a 2.04 ns edge at ss_cold against the contract's
    1.5 ns (clk_order, 78 um NMOS and 156 um PMOS a line): the NOR3 now drives DPB/DNB through an
    inv_8 and DP/DN follow through an inv_4 (0.34 ns at ss_cold).
  Costs: ota_i2 68.9 uA and ota_i1 113.9 uA at tt at IB = 10 uA (scratch .op; 28.3 and 75.6
  before), about 79 uA more on adc_dc's 627 (not run: about 706 uA at tt against 800); the
  architecture's 30 uA for ota_i2 and 100 uA for ota_i1 are exceeded. Still open: int1's sampling
  path (ota_g2 driving, 18.81 ns against 17.5 at ss_cold) and gain2's paths (next entry's subject,
  results.md).

## Clocks, comparator and sequencer (schematic; clk_order, comp_res, comp_offset, scratch runs)

- **Case-blind net names.** clkgen's inverted-D net "Dn" was the DN port: SPICE ignores case. DN sat
  at 130 mV and drew 230 uA. Fix: renamed; the netlist converter now refuses nets that differ only in
  case.
- **R-slot trip point.** Charging the RC up tripped the inverter at 0.53-0.61 VDD (34-63 ns).
  Fix: discharge from VDD, which trips at 0.48-0.50 VDD at every corner, leaving the RC spread alone
  (R slot 37-61 ns over corners, clk_order r_width_ns).
- **Comparator hysteresis.** The NAND latch loaded the StrongARM outputs by its state, and the
  comparator erred by 1 mV after a 0. Fix: two isolation inverters per side (0.04 mV hysteresis).
- **A silent overlap check.** In .control, meas on par('v(a)*v(b)') failed ("no such vector") and
  left 0, so the overlap check passed. Fix: min((a+b-|a-b|)/2) built with let, failure values preset.
- **Forced step.** tran 20p forces a 20 ps maximum step (211 s); tran 0.5n takes 27 s for clk_order.
- **Yosys check.** check -assert reported RST without a driver until read_liberty -lib gave the
  cells' pin directions.

- **The sequencer in d_cosim went unknown at its first clock edge.** With adc_bridge thresholds at
  40 % and 60 % of the supply, the whole-circuit runs (adc_dc and a scratch opened-loop bench, adc_open, at tt, ss_cold,
  ff_hot, first attempt of this revision) put an accepted time point inside the band on CLK's edges; the
  bridge handed Icarus an unknown, the kit's flip-flop primitives turned the edge through unknown
  into an unknown output, and RST and VALID sat at the dac_bridge's mid level (0.6 V) from the first
  CLK rise after EN (eprint of the bridge nodes, scratch run of adc_open to 1 us, tt). The same
  subcircuit alone with ideal sources had worked (RST 4.109 us, VALID 7.234 us), because there no
  time point fell inside the band. Fix: one threshold at half the supply (cells/seq_cosim.sp);
  RST then fell at 4.1085 us in the whole circuit (scratch run to 4.5 us, tt).

- **The stock power grid on a small core (seq_flow, ORFS, 2026-12-26).** At CORE_UTILIZATION 25 the
  sequencer's core was 42.7 um wide and the platform's pdn.tcl stopped the flow with PDN-0185
  ("Insufficient width (42.72 um) to add straps on layer TopMetal1 ... total strap width 40.0 um and
  offset 13.6 um"): its TopMetal1 and TopMetal2 straps start 13.6 um in. Fix: CORE_UTILIZATION 12
  (core 61.4 x 60.5 um, die 97.1 um square), which keeps the stock grid; a smaller die would need a
  grid of the design's own.
- **The reset test read every sample as unknown (seq_sim, Icarus 13, 2026-12-26).** The bench's
  first run counted all 1234 checks of the RTL as unknown outputs while RST and VALID printed 1 and 0.
  Cause: Icarus 13's $isunknown returns 1 on a concatenation ($isunknown({RST, VALID})) whatever the
  bits; in a scratch module it gave 1 for {1, 0} built from two nets and from two variables, 0 for a
  lone net and for a constant 2'b10. Fix: each output tested on its own with === against 0 and 1
  (benches/seq_tb.sv, known()); tests/test_seq_sim.py keeps a Z and an X case that must count.
  The sequencer itself met every check in both views on the bench's first complete run.

- **Clock drivers sized for stand-in loads (this revision; clk_order, schematic).** With the path-rule
  switches each gain-stage line drives 0.1-0.95 mm of gate, not the 50-100 fF of cmim stand-ins that
  clk_order had: the old drivers gave S2 a 5.9 ns edge at ss_cold and the A-cycle lines never pulsed
  there. Fix: each of S1, S2, F1, F2 and R an inv_16 from an active-low nand2, each complement an
  inv_16 driven from its loaded true line; clk_order loads each line with kit MOS gates of the widths
  the cells put on it. Two gaps read the wrong node (phase 1's from the internal G1 gate, R's from R
  while V1/V2 fall after it): each gap now starts from a gate on the loaded complements. Bench: the
  A/B- and D-gated lines have no complete second pulse before EN falls, so only their first edges
  are measured. clkgen: 195 MOS (was 169), 27.8 uA at tt.

- **Phase 1 shorter than the clock contract at ss_cold; a lean clkgen that did not shorten the run
  (2026-12-25; clk_order at three corners and four crossings, scratch adc_dc cuts, schematic).**
  The previous clkgen gave gain2's phase 1 101.7 ns at ss_cold (the contract asks 135 ns): its R
  slot spread 39.8-72.0 ns over the corners (an inv_1 behind the timer's RC drove 40 um of gate,
  so the slow corner added gate delay to the RC's own 1.5 times), and CLK's high half held two
  d_e delays and two 7-10 ns gaps besides. Fix (cells/clkgen.sp): two small inverters of gain
  after the timer's RC (the edge of RE read 1.84 ns at ss_cold without them); the late phases as
  Q1 = Q1E or Q1E-delayed, so they rise with the early ones and the gaps carry no d_e; phase 1 ends
  on CLK's fall delayed about 5 ns (ckd), which moves the slow corner's spare from phase 2 (F has
  175 ns to hold) to phase 1; the timer at 255 um of rppd. clk_order (signoff sim, 2026-12-25):
  R 30.9 / 37.5 / 47.1 ns, phase 1 160.4 / 152.2 / 139.6 ns, phase 2 186.8 / 184.4 / 179.8 ns, gaps
  3.83 / 4.99 / 6.86 ns, slowest edge 0.56 / 0.74 / 1.07 ns (ff_hot / tt / ss_cold); at the four
  crossings R >= 30.6 ns (ff_hot at 1.08 V) and phase 1 >= 140.7 ns (ss_cold at 85 C). The
  contract's figures are project rows on clk_order (clk_r_slot, clk_phase1, clk_phase2, clk_edge).
  The cut also had the run time in view (design review R8: fewer devices, fewer gates chained
  between a trigger and each line): 159 MOS (195), each TG pair a wide NAND2 on the complement and
  an inv_16 on the true line. It did not shorten the whole-circuit run: scratch copies of adc_dc to
  12 us at tt, five runs at once on the 8 cores, read 55,750 accepted points and 231,083
  iterations in 1,720.7 s against 54,068 and 231,904 in 1,750.7 s for the previous clkgen beside
  it (1.7 % less time); each clock event still takes 60-200 accepted points (histogram of cycles
  20-30), most of them in the analog blocks' response (the flip at Q2's rise with the comparator:
  about 330 points). With a 5 ns cap on the step (`.tran 1n 12u 0 5n`) the same cut read 49,049
  points (9 % fewer), 218,518 iterations and 1,707.2 s, and ran through 12 us at ss_cold and
  ff_hot too; not taken without a whole run at every corner (a 2 ns print step stopped earlier
  circuits, Simulation below). A first cut left internal stack nodes of the wide gates floating
  with EN low, and clk_order's operating point at ss_cold ended in NaN. The cut taken still has
  such nodes (two off devices in series with EN low); clk_order's operating point converges only
  through ngspice's transient fallback after gmin and source stepping fail (signoff's note in CI's
  run of a0ed584), without the 10 Gohm shunts that the whole-circuit decks carry. Open: a defined
  DC state for those nodes.
## Gain stage: gain error (gain_ab, 8 mismatch samples at tt, schematic)

- **Attempt 1, plain folded cascode (53 dB).** gain_err_pct 0.115-0.230 % over 7 samples (one run
  stopped with "timestep too small" before the supply decoupling was added); nominal 0.083 %
  (scratch run). The row's 0.2 % is missed by two samples.
- **Attempt 2, gain-boosted cascodes (75 dB at the swing edge at ss_cold, 245 uA at tt).** A
  candidate with a PMOS-input booster per side on the NMOS cascodes and a folded booster on the
  PMOS cascodes. In the stage the gain rose above 2: gain_a and gain_b 2.008-2.013, gain_err_pct
  0.456-0.627 % over 8 samples. So the plain OTA's finite-gain error (about -0.6 %) had been hiding
  a positive error of about +0.5 % elsewhere in the stage. Not yet isolated; the likeliest is
  incomplete settling of the kick from int1's Cs1 (arriving charged to VREF+-(D), which the loop
  correlates with the input, so a residue scales with the input and reads as gain) made worse by
  the boosters' slow doublets. The plain OTA stays in; the booster design stays out of the tree.
  Next: measure the phase-2 settling residue directly and the stage's gain with D held, to split
  the two.

- **Attempt 3, settled reading (this revision, N1; gain_ab, schematic, 2026-12-23).** The bench reads
  VID at G1E's fall and U at Q2E's fall of the same cycle, 8 A and 8 B cycles a polarity, and a
  held-D pair of segments. With 6 pF, chopping and the old switches and plain OTA (8 samples, tt):
  +0.94 to +1.50 % (held D +1.8 to +3.1 %), the grounds' differential 10 mV at RE's fall: the R
  slot's memory of the previous output, with VICM still rising (0.21-0.25 V, 150 mV of ripple).
  With the path-rule switches, the VICM buffer and the two-stage OTA, nominal tt: gain_a 1.99793,
  gain_b 1.99794, 0.103 % (held D 0.104 %), grounds' differential 0.13 mV at RE's fall. Samples and
  the other corners: not yet from a completed run (next entry).

- **Attempt 4, the Miller OTA's memory across the R slot (gain_ab, schematic, 2026-12-24).** CI's run
  of 741d865 read 0.34-0.92 % at ss_cold with gain_a = gain_b (1.9876 in sample 1). A scratch run of
  the bench at ss_cold (nominal, cycles 12-19, the outputs, grounds and phase lines saved) showed
  why: in the R slot the output TGs to VCM could not move ota_g2's outputs (u fell only from 137 to
  117 mV in 60 ns), because the Miller capacitors hold the output to stage 1's level; when R opened
  the output sprang back to +347 mV, and phase 1 began with a 0.6 V step (the grounds' differential
  -277 mV at its start) that it could not settle in its 100 ns: 2.1 mV of ground differential at
  phase 1's end, the stage 1.982 on one polarity. Cause: the two-stage OTA keeps the previous
  output as charge on its Miller capacitors; nothing in the R slot emptied them. Fix: an NMOS in
  ota_g2 shorting stage 1's outputs AN/AP while R is high (new port RS, driven by R): u is 11 mV at
  R's end, phase 1 settles to 0.12 mV, one polarity reads 2.0004. gain_ab nominal with the fix:
  0.018 % at ss_cold, 0.025 % at tt (`signoff sim ... gain_ab --samples 0`, 2026-12-24).

- **gain_err with the reset switch, mismatch samples (gain_ab, 8 samples, schematic, 2026-12-24).**
  The samples run in this session: see docs/results.md (gain_ab). Before the drawn leaves lost
  their wire-load stand-ins, tt samples 1-5 read 0.0232-0.0257 % (gain_a and gain_b 1.9995).

## Simulation (whole-circuit and stage transients)

- **Operating point with mismatch.** With the kit's mismatch models the operating point of gain2 +
  int1 + clkgen failed in 7 of 8 samples (dynamic and true gmin stepping, source stepping and the
  transient operating point all failed). Switch-isolated capacitor nodes float at DC. Fix: 10 Gohm
  from every node to ground (ngspice rshunt) in the transient benches: about 0.1 nA at 1 V.
- **Timestep too small at clock edges.** Whole-circuit and stage transients stopped with
  "timestep too small" at internal clock edges (the R slot's end, Q1's and Q2's rise, RST's fall),
  1.2-9 us into the run. The node ngspice names moved with each change: "vdd" (fed through
  0.5 ohm), "en" (1 kohm), "vcm" (100 ohm with 50 pF), "vinp" (500 ohm), and with every source
  ideal the first inverter inside the kit buffers that then drove EN and CLK. Tried without a
  lasting effect (scratch runs of adc_dc to 8 us): the trapezoidal rule, gmin 1e-11, itl4 100,
  looser abstol/vntol, no rshunt, ideal capacitors for every cap_cmim, ideal resistors for every
  rppd, the sequencer replaced by sources, each bench source ideal. What holds best: the
  configuration's reltol 1e-4 with a 1 ns print step (so a 1 ns cap on the step): it ran 20 us and
  23 us at tt and every gain_ab sample, but stopped at 1.8 us (ss_cold) and 4.5 us (ff_hot).
  reltol 1e-3, or a 2 ns or 10 ns print step, stopped within 1-7 us at every corner. Root cause not
  found in those runs; a clue found after them: the CI runs' stops are deterministic
  (ss_cold at 1.84384 us, ff_hot at 4.49833 us, reproduced from CI's own decks to 2 us and 5 us),
  and each run went through with KLU (.option klu) or with the sparse solver's pivrel raised from
  1e-3 to 1e-2, while pivtol 1e-11 changed nothing; removing any large block also let the 2 us run
  through. So the matrix's pivoting, not one device, is the likeliest cause. With reltol 1e-3 and a
  10 ns print step KLU did not help (the same decks stopped at 0.59 us, ss_cold, and 2.54 us,
  ff_hot). Not yet tried on a whole 108 us run. The mechanism measured later (one
  Newton iteration diverging to NaN at a PSP103 gate node at a clock edge, half of the events in
  the sequencer's kit cells, and ngspice 45 retrying from the NaN iterate) pointed at the
  sequencer. Fix: the sequencer runs as its gate-level netlist in d_cosim (cells/seq_cosim.sp),
  its outputs through kit buffers; nothing else changed. adc_dc then completed at tt, ss_cold and
  ff_hot in the installed ngspice, every source impedance in place (docs/results.md). State:
  pd_current keeps the transistor view of the sequencer (for its leakage) and, with gain_ab, takes
  VDD, VCM and the references straight from the sources (signoff/pending: ref_source_impedance).
- **Run time.** A 1 ns print step caps the time step and puts about 390 of a cycle's 460-880
  points into its quiet stretches (histogram of the time points over a cycle, scratch run); with
  10 ns the same 8 us took 4,305 points instead of 10,657. A point costs about 26-60 ms for the
  whole circuit's ~780 MOS on one thread (302 of them in the sequencer's kit cells, 169 in clkgen),
  more with larger steps. reltol 1e-4 (the configuration's) doubles the points against 1e-3, which
  adc_dc therefore sets for itself. KLU gave no gain.
- **Run time with the sequencer in d_cosim.** adc_dc now takes 61-64 min a corner (six runs sharing
  8 cores): about 1,430 accepted points a cycle at about 9.6 ms each, with 476 MOS. The cost a
  point fell with the devices, but the points a cycle rose from about 880. ngspice's log says
  "Reducing trtol to 1 for xspice 'A' devices" (the default is 7), which tightens the truncation
  error control on every node; that is the likeliest cause, not isolated by a run. The 25-minute
  budget a corner is missed; levers for the next revision: fewer clkgen devices (169, the largest
  block), the time-step cap, and the points that the bridges' edges add.
- **Run time: two solver levers tried on the unchanged circuit (attempts 1 and 2, this revision).**
  Scratch copies of adc_dc with `.option xtrtol=7` (ngspice's override of the trtol of 1 that it
  sets when XSPICE devices are present; 7 is its default without them), once with the 1 ns print
  step and once with a 10 ns step (so a 10 ns cap on the step), six runs in parallel on 8 cores,
  2026-12-23. Every one stopped with "timestep too small": with the 1 ns step at 20.51 us (tt,
  after 498 s), 11.22 us (ss_cold, 262 s) and 2.55 us (ff_hot, 54 s); with the 10 ns step at
  45.72 us (tt, 988 s), 2.56 us (ss_cold) and 37.31 us (ff_hot, 809 s). Their pace, 21-24 s of
  wall time per simulated us, would have made 39-44 min a corner against 34 s/us (62 min) for the
  configuration that completes. Cause: the same one (a Newton iteration that diverges at a clock
  edge and is retried from its NaN iterate); a larger truncation tolerance or step puts larger
  steps against the edges, and two of the stops sit at the same edge (cycle 6, 2.55 us, before
  RST falls). State: adc_dc keeps trtol 1 and the 1 ns step; the 25-minute budget a corner stays
  missed, and no solver setting is a lever in the installed ngspice.
- **This revision's transients stop more often (this revision).** With the new blocks (wider switches,
  inv_16 clock drivers, the two-stage OTA), every gain_ab nominal run with VDD through 0.5 ohm and
  200 pF stopped with "timestep too small" at node vdd (tt 14.3 us, ss_cold 2.95 us, ff_hot 6.84
  us); with VDD from the source the tt run completed. pd_current stopped at tt at 3.39 us (node
  vdd, at EN's fall) and completed at ff_hot. adc_dc stopped at ss_cold at 6.545 us (after 421 s);
  its pace there, 64 s of wall time per simulated us (about 1,720 points a cycle at about 15 ms a
  point) against 34 s/us for the previous circuit, would make about 116 min a corner. Cause: the
  same Newton divergence at clock edges; the larger switch arrays and drivers put larger currents
  through the supply at each edge. State: gain_ab takes VDD from the source; dc_all and wake were
  pending with 'tool:' reasons (met at every corner in CI's run of 9bc2ee7, where ss_cold completed); the whole-circuit run time is the next issue's first lever (device
  count: clkgen 195 MOS, gain2's four bootstrapped switches 32).
- **A path check that read its OTAs from the past (sw_ron, this revision).** The first cut of the path
  figures took the OTAs' loop time constants from stab runs of the previous OTAs (ota_i2's from its
  holding phase instead of its integrating one) and gain2's phase 1 from the previous clkgen (115.5
  ns; 101.7 ns now at ss_cold): it read a worst residue of 3.8e-5 and the project row sw_path
  passed. Typed in again from this revision's stab and clk_order runs, per corner: 1.6e-3 at
  ss_cold, missed. Cause: constants in a bench that are not tied to the runs they came from. Fix:
  per-corner constants with the run named beside them; the row is pending until ota_i2 and the
  phase-1 paths are mended. (The row's first pass stood in CI's run of commit 741d865.)

- **CI over its 7200 s (attempts 3 and 4 on the whole-circuit run's time, 2026-12-24).** CI's run of
  commit 9bc2ee7 took 140.8 min on this machine, and the project's CI stopped it at 7200 s, so that
  revision did not land. Where the time goes (scratch copies of signoff's own decks, one ngspice thread
  each, `rusage all` after the run): adc_dc at tt to 12 us on an otherwise idle machine took 628.7 s
  (52 s per simulated us, so about 95 min for the 108.8 us run on a free core): 54,036 accepted and
  18,294 rejected points, 231,570 Newton iterations, 85 % of the time in the devices' load (536 s;
  factor 54 s); with `.option klu` 600.6 s (the factor time halves, the load does not move). A
  histogram of the accepted points over a cycle (cycles 20-30): about 1,848 a cycle, of which about
  290 in the quiet stretches (the 1 ns cap) and about 550, 390 and 570 in the 20 ns after CLK's
  rise, the R slot's end and CLK's fall. gain_ab (no XSPICE device, so ngspice keeps trtol 7) runs
  about 1,070 accepted points a cycle, 27 s per simulated us at tt. Nine runs at once on the 8 cores
  each ran at 0.79 of their pace alone (7 copies of a 3 us gain_ab against 123 s alone): the
  machine gives about 7 runs' worth. Attempt 3: `.option xtrtol=7` on this revision's adc_dc:
  stopped with "timestep too small" at 7.326 us (ss_cold) and 4.498 us (ff_hot; the same instant as
  a stop of the first circuit). Attempt 4: xtrtol=3: ss_cold stopped at 25.69 us (21 min, about
  1,330 accepted points a cycle). Besides, reltol 1e-3 set in the deck stopped at 2.55 / 7.24 /
  6.45 us (tt / ss_cold / ff_hot) and reltol 3e-4 at 12.01 us (ss_cold); on gain_ab, trtol 20 stopped at 0.99 us (node vcm) and a 2 ns cap
  went through 8 us with 15 % fewer points (6 % fewer iterations: not taken, for so little). Cause:
  a larger step or tolerance puts larger steps against the clock edges, where a Newton iteration
  diverges (Simulation, above). Fix, in what the project sets: gain_ab reads the same 8 A and 8 B
  cycles a polarity in 56 cycles instead of 66 (two settling cycles after an input step instead of
  four, 2 A and 2 B held-D cycles instead of 4 and 4); the drawn core's extracted run ends after the
  loop-D segments (held = 0, 44 cycles), and gain2's transmission gates are drawn as fewer, wider
  fingers (the extracted gain2 has 820 MOS, was 1,208: Magic extracts one MOS a finger); make
  signoff runs the drawn core's configuration at nice 10 on 3 cores, so the main configuration's
  three adc_dc runs never wait for a core. State: adc_dc keeps the configuration's settings and its
  pace, which now sets CI's time: CI's run of commit 7e4a397 took 105.1 min here, its adc_dc runs
  101.6-104.7 min (results.md, Run time); the 25-minute budget a corner stays missed, and CI's margin
  to its 7200 s is about 15 min on this machine (pending: whole_circuit_time).
- **CI over its 7200 s again (attempt 5 on the whole-circuit run's time, 2026-12-26).** The project's CI
  stopped commit a0ed584 at its 7200 s; CI's run of it here took 6,365 s, adc_dc 94.7-105.5 min a
  corner. Measured (scratch copies of signoff's deck, docs/results.md, Run time, 2026-12-26): eight
  one-thread ngspice runs at once keep nearly their pace alone, so CI's time is adc_dc's at tt. The
  scratch folders of earlier sessions took the kit's .spiceinit, which runs ngspice on two threads:
  their wall times compare only among themselves. Tried: (a) the sequencer as its transistor view
  (build/seq/seq.sp) instead of d_cosim, so no XSPICE device and ngspice keeps trtol 7: 39 % fewer
  accepted points on a 12 us cut at tt, but 294 more MOS (799 against 505) at the same cost a MOS an
  iteration, so 3.7 % less time; with a 5 ns cap it stopped with "timestep too small" at node vdd at
  0.64-1.41 us at every corner, and with one XSPICE bridge added (trtol 1 again) it ran on, so the
  larger truncation tolerance is what stopped it. (b) With the d_cosim sequencer, caps of 10 ns and
  100 ns stopped at 3.325 us (a CLK rise; ngspice names no cause) at tt and ff_hot, the 100 ns cap at
  ss_cold too. (c) The 5 ns cap with the d_cosim sequencer: 8.8 % less time (911.2 s against
  998.6 s to 12 us at tt, one thread), 5.4 % fewer iterations. Cause: the run's time is iterations
  times devices; the iterations sit in the bursts after each of the cycle's clock events (60-525
  accepted points a burst) and are set by ngspice's truncation control, tightened by the XSPICE
  device; the sequencer's transistors cost what trtol 7 saves. (d) adc_dc took the 5 ns cap (design
  review R8), and in CI's run of commit 91dc6d2 its whole run at ff_hot stopped at 33.0125 us (a CLK
  rise) with "timestep too small" and no cause named, as the 10 ns cap did at 3.325 us: with the
  d_cosim sequencer a cap above the 1 ns print step stops on a CLK rise sooner or later. State: adc_dc
  keeps the 1 ns cap; no lever tried here shortens it by more than 4 % without a stop; CI's time
  stays near 106 min here against the project's 120 and the architecture's 75 (whole_circuit_time,
  pending). What is left is the circuit's iterations a cycle (the bursts after each clock event,
  about 7,500 iterations a cycle at 505 MOS) and its device count.

- **The points are clkgen's, and a leaner clkgen did not cut them (attempt 6 on the whole-circuit
  run's time, 2026-12-26).** The project's CI stopped the previous revision at its 7200 s again.
  Measured (docs/results.md, Run time: what sets the points a cycle):
  - adc_dc's time is the PSP devices' evaluations: 82 % of the time is load, 59 % of perf's samples
    are in psp103.osdi.
  - clkgen alone with its modelled loads, at trtol 1, takes 1,880 accepted points a cycle, the same
    as the whole circuit.
  - The same loads from ideal sources take 1,399 at clkgen's own line timing. With every line of an
    event at one instant they take 994, and with a +-0.2 ns spread 1,088.
  - Tried on clkgen (tt, the same deck): a faster timer reset, d_e RCs a third as long, T as one
    NAND3, a wider A/B slave and doubled Q drivers. Each gave 1-2 %, all five together 7 %.
  - A dual-rail output stage (every line one gate from k1n/k1 and k2n/k2) aligned each event's lines
    within about 1 ns and met clk_order at tt, but read 1,879: its own stages cost what the
    alignment saved.
  - Cause: every sequential stage that moves a large charge costs 20-40 points at trtol 1, whatever
    its edge rate. An event needs about three such stages between a timing node and a 1 pF line.
    The lines alone, each event's together, take about 1,000 points a cycle (about 45 % fewer). Four
    tapered inverters before each line, started together, already take 1,580 (16 % fewer).
  - State: clkgen unchanged; adc_dc about 100-150 min a corner on this machine (whole_circuit_time,
    pending).
  - So a clock generator of real gates reaches about 15-25 % fewer points at best, not the factor of
    two that the architecture's 50 min a corner needs.

- **CI ran past its stop again; what it spends after the whole circuit (attempt 7 on the
  whole-circuit run's time, 2026-12-26).** The project's CI stopped the previous revision at its
  7200 s. Cause found in CI's own folders: signoff runs the faults after every bench, so the longest
  fault run is added to adc_dc's time, and fault_circuit_model's bench model ran its block decks one
  after another (5 min). Fix: gain_ab beside the other decks (about 2 min), and adc_dc's block decks
  at a lower priority than the whole circuit. Tried and not taken: a 2 ns step cap (three whole runs
  unfinished after 104 min of CPU each on a shared machine). State: adc_dc's 95-160 min a corner is
  unchanged; it is set by the points a cycle (trtol 1 from the sequencer's XSPICE devices) and the
  device count (docs/results.md), and stays pending (whole_circuit_time).

- **Stops at node vcm on the V edges (design review R9; 2026-12-26, schematic; fixed in sw_boot).** gain_ab nominal at
  ss_cold stopped at 10.6137 us ("timestep too small", `set ngdebug`: "node vcm is nan") on R's rise,
  where V1 and V2 rise and all four sw_boot close; at the last accepted point every booster node
  was in range, P (XMT's gate, a few fF) falling about 1 V in 0.2 ns and G about to follow.
  - Not the DC state: every gain bench starts with the V lines low, where every booster node is
    driven. Closed, G and CT are held from below by XMC acting as a diode from VDD: a closed .op
    (one sw_boot, ss_cold) converges with CT 0.84 V and G 0.80 V with the 10 Gohm shunts, both
    0.98 V without. No added element can hold them harder: more than about 1e-9 S on them empties
    the boost by more than 1 mV in a 214 ns closed phase.
  - Diagnosis (scratch copies of the same deck with `.option reltol=1e-3` added, a stress that makes
    the stop likelier, and RCM's 100 ohm changed by 1e-12 relative between copies; not a fix;
    stops among the copies that finished): the cell as it is, 2 of 6 (at the deck's own
    tolerances 0 of 6 perturbed copies, the unperturbed deck stopping); XMD on P (below), 3 of 6;
    the four boosters replaced by an ideal gate source following CK to the same boosted level, 0 of
    5; by a plain TG, 0 of 5; XMC's and XMT's n-well on an ideal VDD + 0.7 V, 1 of 5; a 40 kohm
    rppd in series with XMS's gate, 3 of 6 (gain error 5-7 %); 10 fF more on CBOT, 2 of 4; 10 fF
    on P, 0 of 3, 20 fF on P and G, 0 of 5, an NMOS gate of 1u/1.3u on P with XMPU at 1.5u, 0 of 5,
    but the stage's gain error at 1.7 %, 22 % and 21 %; the same with XMPD at 3u, 1 of 4 (1.5 %);
    XMPU 4x weaker with XMPD at 2u, 1 of 1 (on V's fall); XMT twice as wide, 2 of 3; XMB at
    0.5u/0.26u, 3 of 4.
  - Cause, as far as isolated: the booster's own switching, chiefly the tiny, high-gain P node
    (and G behind it), not the floating well or the DC state. Slowing P removes the stops in the
    stress set but loses the boost, since XMB (gate CK) lifts CBOT, and CT above VDD, before G has
    risen and XMC hands the boot charge back to VDD; a race-free order (XMB on G, with XMD on P)
    floats CBOT below ground (XMPD 1.49 V gate-to-channel, sw_ron at ss_cold, scratch).
  - Tried and not taken: XMD's gate on P instead of CKB (XMT and XMD one inverter between CT and
    CBOT, so that they do not fight as the switch closes). sw_ron: boot_stress margin 42.9 / 69.7
    / 63.8 mV at ss_cold / tt / ff_hot (the cell as it is: 0.98 mV at ss_cold), the same Ron. But
    in the circuit's own drive (overload_stress) XMC still conducts with G low and CT high: margin
    -5.0 mV at ss_cold (missed; 19.5 mV with the cell as it is), 1.6 mV at tt, 18.6 mV at ff_hot
    (56.6 mV with the cell as it is, 2026-12-25). gain_ab ran ss_cold nominal and 8 of 8 samples
    to the end (0.031-0.050 %), but tt sample 2 stopped at 12.348 us at node vcm (a V rise),
    which the cell as it is completes (the same draw, 0.0567 %), and the stress set stopped 3 of 6.
    No gain on R9 and a loss in the circuit: the cell kept XMD on CKB (docs/results.md).
  - Changed then: sw_ron's stress map had XMB's gate as G (it was CK); the cell's comments said what
    its DC state is and why XMC conducted at CK's rise.
  - Fixed (R9, 2026-12-26, branch r9-boot, schematic): sw_boot in Abo and Gray's order with P moved
    by a capacitor. P has 22 fF (cap_cmim 3.8u) to CKB, so it falls with CKB's edge instead of
    being pulled down in 0.2 ns by XMPD; XMB and XMPD are gated by G, so CBOT rises only once G is
    up (CT never above VDD while XMC's gate is low) and P is held at CBOT at opening, so XMT stays
    on and G follows CT down; XMD is 0.5u/0.26u so that G falls over CKB's edge; XMG is 2u to take
    CBOT from XMB at opening; the boot capacitor is 6.5u (the gate's highest level 1.548 V at
    1.32 V, -40 C). The same stress set (6 perturbed copies a corner): 0 of 6 stops at ss_cold and
    0 of 6 at tt, where the cell as it was stopped 1 of 6 at each (9.832 us at ss_cold and
    9.051 us at tt, both on R's rise). The
    runs with the fixed cell are in docs/results.md (Design review R9: the fix).
  - Trials on the way, each in the same stress set at ss_cold (scratch copies of signoff's own
    gain_ab deck, `.option reltol=1e-3`, RCM 100 ohm times 1 + k 1e-12, k = 1-6; one thread each,
    2026-12-26), with sw_ron where a trial got that far:
    - The cell as it was plus 15 fF from P to CKB (P follows the clock): 0 of 6 stops, but
      gain_err 0.145-0.150 % (0.030 % with the cell as it was), sw_ron boot_on_margin -35.1 mV at
      ss_cold. Causes: XMB on CK still lifts CBOT, and CT above VDD, before G is up, and XMC hands
      that charge back to VDD, so the boost falls short in the R slot (its memory, the grounds'
      differential at RE's fall, 0.82 mV against 0.24 mV in the same copies); and the capacitor
      lifts P above VDD at opening (XMPU's gate-to-channel 1.215 V) and shuts XMT early, so G stays
      high while CBOT falls. With XMB 2u, a 9.2u boot capacitor and XMD 2u: gain_err 0.48-0.50 %
      (memory 2.17 mV; a probed scratch gain_ab run at ss_cold put the gate at 1.18-1.23 V in the R
      slot against 1.25-1.29 V for the cell as it was). With XMC gated by CK (no
      charge handed back) and a 10u capacitor: sw_ron boot_on_margin -95.8 mV at ss_cold (XMD's
      |Vds| 1.276 V at opening), boot_junction 1.652 V at ff_hot. Not taken.
    - Abo and Gray's order (XMB and XMPD on G), XMT 3u, XMPU and XMPD 0.5u/0.5u, 19 fF from P to
      CKB, a 7u capacitor: gain_err 0.0024-0.0025 %, sw_ron boot_on_margin 63.5 mV at ss_cold, but
      1 of 6 stopped, at 15.6875 us on F2's fall (a V opening): XMB, gated by G, held CBOT against
      XMG, and G fell 1 V in the last 0.3 ns of CKB's edge once XMD turned on (a scratch one-cell
      transient at ss_cold). With XMG 2u, a 6.5u
      capacitor and 22 fF on P: 1 of 6 (18.0636 us, R's fall). Cause: the opening was left to
      XMD's late, strong turn-on, with XMPD too weak to hold P at CBOT. Fix: the cell above.
    - Abo and Gray's order with XMC gated by CK: CBOT dipped 0.34 V below ground and G took 14 ns
      to 90 % at ss_cold (a scratch one-cell transient). Not taken.
    - A scratch one-cell transient (one booster on gain_ab's V-line drive, its far side at VCM +
      10 mV) read the gate up to 0.1 V away from gain_ab's circuit at ss_cold (higher for the
      variants with the P capacitor and XMB on CK, lower for Abo and Gray's order): every choice
      above was checked on gain_ab and sw_ron, not taken from that transient.

## Layout of gain2 (layout/gain2_core.py, signoff/argent_delta_core.toml, extracted)

- **Tops' tracks coupling to each other and to the bottoms.** In the first draw the capacitor
  tops' TopMetal1 tracks ran 2.0 um apart along the plates' edges: about 0.07 fF/um between
  neighbouring tops, and a track met the bottom plates of other capacitors at the plates' edges
  (the layout script's comments). Fix: tracks 2.5 um apart and grounded shields on both sides of each channel; extracted
  tops' wiring now 139.0-143.1 fF with pair differences 0.74 and 2.33 fF, ratio error 0.0086 %
  (caps_ratio, tt, 2026-12-24).
- **Wire-load stand-ins in drawn cells.** ota_g2.sp carried estimated wire loads on its internal
  nodes (XWFN/XWFP/XWAN/XWAP) and gain2.sp on the grounds (XWG_A/B); while they stood in the netlists they
  had to be drawn as real capacitors for LVS to match, so the extracted netlist would have held
  the estimate and the real wire together. Fix: the drawn leaves dropped them (commit 8dfd95b); XWO_P/N stay, for the outputs' wire
  to int1 outside gain2. Effect on stab_g2 at tt (schematic): pm_ota_deg 74.9 to 75.6, pm_cmfb_deg
  66.2 to 66.4. The wiring the drawing does add, extracted: outputs 740/743 fF, grounds 94.4/94.8 fF;
  as lumped loads in a scratch stab_g2 the margins hold (70.8 deg and 61.6 deg at worst,
  docs/results.md).
- **A phase margin read as 354 degrees (stab_g2, found by the planted fault).** With ota_g2's
  zero-nulling resistors planted on the wrong outputs (fault_circuit), the loop's phase at the
  crossover wrapped past -180 and the bench read 354.4 deg, so the row pm_ota_g2 passed on a broken
  amplifier. Cause: the margin was 180 plus a phase taken straight from ngspice's unwrapped phase.
  Fix: every margin folded into (-180, 180] (`pmwrap` in benches/stab_g2.sp); the fault now reads
  -10.5 deg at ss_cold and fails the row; the clean circuit reads the same margins as before.
- **The drawing of the 4.5 pF ota_g2 (commit 6b6d1d8).** The input quad became two 15-finger pieces a
  side (A B over B A, each half the mirror of the other), the rows' counts grew, the Miller
  capacitors 54.8 um square. The wider centre of row A left the Miller reset
  switch on the axis 23 um from a substrate tie (LU.a: 20 um); fix: a tie each side of it; in row C a
  well tie between each load and its cascode for the same rule. gain2 grew to 654.66 x 468.80 um (from
  634.6 x 447.0); its grounds' wiring rose from 94.4 to 115.1 fF and the outputs' from 740 to 758 fF.
- **gain_err on the extracted gain2 missed at ss_cold (met after attempt 1, below).** CI's run of commit 643fc2c
  (2026-12-24, argent_delta_core, gain_ab with build/extracted/gain2.spice: every finger and the
  drawn wiring, capacitance only; clkgen, bias, comp and int1 as schematics; nominal matching) read
  gain_err_pct 0.0356 % at tt and 0.0491 % at ff_hot, but 0.3219 % at ss_cold, with both cycles'
  gains above 2 (gain_a 2.00941, gain_b 2.00346) and the grounds' common mode 9.45 mV below VICM
  (1.65 mV at tt). The schematic gain2 reads 0.018 % at ss_cold. What the drawing adds that the
  schematic lacks: about 760 fF on each output, 115 fF on each ground, 139-143 fF on the tops; at
  ss_cold ota_g2 is slowest (20.0 MHz unity gain on the schematic) and the phase-1 feedback path
  already misses the path rule (sw_path, 14.7 ns). Cause not yet measured; the gain above 2 in both
  cycles points at a phase that does not finish rather than at the capacitors' ratio (caps_ratio on
  the drawn array: 0.0086 %). The extracted netlist read per net (build/signoff/.../netlists/
  gain2.spice, summed by a scratch script): each output carries 174 fF to ground and 84-98 fF to
  each of the four capacitor bottoms (the bottoms' switch wiring beside the output buses), 54-73 fF
  to VCM and 34 fF to the other output; each top 58-97 fF to ground and 38-43 fF to a neighbouring
  top; each ground 54 fF to ground and 19 fF to ota_g2's tail. A scratch diagnostic (not committed):
  the schematic gain2 with that wiring lumped to VSS (outputs 725 fF, grounds 115 fF, tops 164-168
  fF, bottoms 441-451 fF), `signoff sim ... gain_ab --corner ss_cold --samples 0`, 2026-12-24: gain_a
  = gain_b = 2.0029, gain_err_pct 0.144 % (0.018 % without it). So the drawn loads alone move the
  gain above 2 at ss_cold; the couplings and the finger-level devices of the extraction take it to
  0.32 %. Next: gain_ab's phase residues on the extracted gain2 at ss_cold, and
  stab_g2 and sw_ron with the drawn outputs' and grounds' loads. Row pending
  (argent_delta_core:spec:gain_err/schematic).
- **The same miss, attempt 1: the transmission gates as fewer, wider fingers (met).** Drawn for CI's
  time (the extracted gain2 had one MOS a finger, 1,208 of them), gain2's transmission-gate leaves now
  have the same widths in fewer fingers: gain2_tg43 20 fingers of 8.6u / 17.2u (was 43 of 4u / 8u),
  gain2_tg37 20 of 7.4u / 14.8u, gain2_tg21 10 of 8.4u / 16.8u, gain2_tg13 10 of 6.5u / 13u. The
  leaves are narrower (gain2_tg43 33.63 um, was 57.09) and taller, and so are the bottoms' rows: gain2 599.58 x
  468.80 um (was 654.66 x 468.80), 820 extracted MOS, wiring 5,345 fF in all (was 5,755); each output
  658 / 661 fF (was 758 / 761), each bottom 408-418 fF (was 441-451), grounds and tops unchanged
  (summed per net from the extracted netlist by a scratch script). DRC, LVS and PEX pass on all 13
  cells (`signoff run signoff/argent_delta_core.toml --only drc,lvs,pex`, 2026-12-24). gain_ab on the
  extracted gain2 (`signoff sim signoff/argent_delta_core.toml gain_ab`, nominal, the 44-cycle deck,
  2026-12-24): 0.0373 % at tt (gain_a 1.9993, gain_b 1.9992), 0.1134 % at ss_cold (2.0024, 2.0021;
  grounds' common mode 5.76 mV below VICM, was 9.45), 0.0500 % at ff_hot: the row's schematic item is
  met at the three corners, so its pending row left. Likely cause (not isolated by a run): the output
  buses' load and their coupling to the bottoms' switch wiring, which the narrower rows cut by about
  100 fF an output; the gain at ss_cold is still 0.11 % above 2, against 0.018 % on the schematic.
- **The same row missed again at ss_cold with gain2 alone at the contract's 28 ns R slot (1.193 %
  with design review R9's sw_boot): the drawn reset switches' narrow fingers (met after attempt
  3).** Measured (2026-12-27; scratch copies of signoff's own gain_ab deck at ss_cold on the
  extracted gain2, cut to the first 10 cycles with every node saved, and the same deck with the
  schematic gain2; schematic/extracted as said): in the R slot each capacitor is emptied through
  one series path, its bottom to VCM through its sw_boot, its top to its ground through its T
  switch (gain2_ns24), the ground to VICM through RE (gain2_ns48); the pair flipped in the
  previous phase 2 has its bottoms 0.24-0.31 V from VCM. On the extraction that path settled with
  a time constant of about 3.7 ns against 2.3 ns on the schematic (the falling bottom 59 / 18 /
  5.3 mV from VCM at 12 / 16 / 20 ns into the slot, against 5.8 / 1.1 / 0.2 mV), so at RE's fall
  1-2 mV of the bottoms' step was still moving, and the tops, floating from then on, carried it
  into the grounds: 0.96 mV before RE's fall, 3.2 mV 1.5 ns after it (schematic 0.02 / 0.14 mV;
  2.9-3.4 against 0.24-0.27 mV at the fall's 50 % point, where the bench reads gnd_diff_re_mv).
  Each switch's resistance read as its drop over the capacitor's current, 16-20 ns into the slot:
  sw_boot 316-343 ohm (falling bottom) / 209 ohm (rising), T switch 150-170, RE 83-145 (shared by
  two tops), against 202-205 / 111-125, 98-109 and 66-103 on the schematic: every NMOS of the path
  1.3-1.6 times the schematic's, at the same gate levels (the booster's G - A 0.727 V on both).
  Cause: the drawing's fingers. gain2.sp has each of these as one wide device (XT* one 24u finger,
  XRE_* one 48u, sw_boot's XMS one 18u) and the drawing had them as fingers of 6u, 6u and 4.5u;
  LVS adds the fingers' widths and matched, but the kit's model gives a narrow finger less
  conductance per um. Ron times W at 10 mV, Vgs 0.71 V (scratch .op; fingers of 3 / 4.5 / 6 / 9 /
  12 / 18 / 24 / 48u): 4809 / 4350 / 4044 / 3645 / 3397 / 3091 / 2899 / 2531 ohm um at ss, -40 C;
  1874 / 1767 / 1694 / 1596 / 1532 / 1452 / 1400 / 1294 at tt, 27 C; 1246 / 1201 / 1170 / 1128 /
  1101 / 1067 / 1044 / 997 at ff, 85 C. Confirmed on the netlist: the same extraction with those
  fingers merged into the schematic's single devices (scratch) read 0.32-0.35 mV at RE's fall (the
  extraction as drawn 2.9-3.4). Not the cause: the booster's gate level (equal), the wiring's
  resistance (the extraction is capacitance only), the clock lines, the outputs' reset (the
  outputs end the slot about 60 mV apart on both). A smaller second cause, in the booster: the
  drawn sw_boot closes 2.5 ns later than the schematic's (G at 90 % 4.8 ns after R's 50 % point,
  against 2.3 ns), because P's wiring (about 10 fF besides its coupling to CKB) divides XCP's 22
  fF so that P falls only to 0.45 V (0.17-0.29 V on the schematic) and XMT passes about 9.5 uA
  instead of about 80 uA while G rises (scratch .op of one 3u PMOS at P = 0.45 and 0.25 V); the
  merged-finger netlist keeps this and reads 0.33 against the schematic's 0.25 mV.
  Attempt 2 (taken over by attempt 3): the NMOS switch leaves drawn with fingers of 24u (gain2_ns24
  one finger, gain2_ns48 two with the ground on their shared strip) and sw_boot's XMS as two fingers
  of 9u (the tallest the bottoms' rows take with the device standing in the row): 0.451 % at ss_cold
  (gain_a 2.0091, gain_b 2.0090, the grounds' differential at RE's fall 1.56 mV; `signoff sim
  signoff/argent_delta_core.toml gain_ab --corner ss_cold`, extracted). The T and RE switches then
  read as the schematic's (109-117 and 57-111 ohm), but the booster got slower: the 9u fingers
  raised the row, and with it the strips and tracks of P and G (P 15.3 fF, G 13.9 fF of wiring, were
  13.3 and 11.7), G at 90 % 5.9 ns after R; XMS read 266-293 / 183-186 ohm.
  Attempt 3 (taken): XMS as the netlist's single 18u finger, lying turned under the leaf's gate
  channel (its strips along the row, A running on past its end, both dropping to tracks under it and
  climbing on Metal3), so that the row's other devices set the row's height (2 um) and P's and G's
  strips and climbs are shorter than in any earlier drawing: P 12.6 fF, G 10.2 fF of wiring in
  gain2's extraction. sw_boot 51.43 x 17.86 um (was 53.17 x 17.25), gain2 610.65 x 486.80 um (was
  612.39 x 468.80: the tops' row is as tall as gain2_ns24's 24u finger), 776 extracted MOS (was
  820). DRC, LVS and PEX pass on all 13 cells. Results (extracted; docs/results.md, The drawn gain
  stage): gain_err 0.0670 % at ss_cold (gain_a 2.00135, gain_b 2.00133, the grounds' differential at
  RE's fall 0.343 mV), 0.0665 % at tt (0.0658 before), 0.0694 % at ff_hot (0.0699 before); the
  schematic gain2 is not changed.
  Left: the booster's P node (XCP sized against an estimate of P's capacitance without wiring) and
  the schematic's single wide fingers, which the model rates above any narrower drawing: a switch
  that the floorplan cannot draw as one finger is weaker when drawn than the path rule counted.
- **Substrate ties too far from N+ Activ (LU.b).** A check of each part of the N+ Activ
  outside NWell against the substrate ties (rule LU.b, 20 um) found, on commit a431559: the tops of
  gain2_ns24's and gain2_ns48's 24u fingers 23 um from their 1 um ties (the ties at the fingers'
  feet), and in ota_g2's row A the outer part of each sink XMN1 (20 fingers, 37.9 um) and the corner
  of the cascode XMC1, 21-22 um from the ties at the row's end and on XMN1's inner side. The kit's
  deck did not flag them: its LU.b takes an N+ Activ shape as met when any part of it is within
  20 um of a tie. Fix: the NMOS switch leaves' ties as tall as their fingers; in row A, XMN1 as two
  pieces of 10 fingers, with a tie between XMC1 and XMN1 and one between the pieces (row A 5.3 um
  longer a side: ota_g2 186.25 x 158.70 um, was 175.65 x 158.70; nothing else moved). Every part of
  N+ Activ is now within 14 um of a tie in these cells; the worst in gain2 is 18.5-19 um (sw_boot's
  leaf, in the bottoms' switch rows), within the rule (tests/test_layout_ties.py; docs/results.md,
  The drawn gain stage).

## Gain stage: gain error with mismatch after the 4.5 pF ota_g2 (open)

- **ss_cold samples up to 0.236 %.** CI's run of commit 9bc2ee7 (2026-12-24, gain_ab, 8 fixed-seed
  samples, schematic) read 0.024-0.236 % at ss_cold (sample 4 0.236 %, sample 8 0.191 %; the row is
  0.2 %), where the 1.64 pF ota_g2 read 0.009-0.026 % with the same seeds; tt 0.025-0.030 % and
  ff_hot 0.037-0.042 % are unchanged. Cause, from the figures at hand: the 4.5 pF Miller capacitors
  (the noise fix, ota_g2 attempt 3) took ota_g2's unity gain at ss_cold to 20.0 MHz (27.7 at tt), and
  gain2's phase-1 feedback path already misses the path rule there (sw_path 9.9e-4, 14.7 ns against
  10.2 ns); the extracted wiring makes it worse (Layout, above). Not yet confirmed by a residue
  measurement. Fixes to try next: more time for phase 1 (the R slot timed from a replica switch, N10), or a
  faster ota_g2 at the same noise (more input gm for the same Miller capacitor).

## Gain stage alone at the clock contract (gain_ab; design review R2, R3; 2026-12-25)

- **A gain read on the clock edge (gain_ab and gain_ab_full, schematic).** The first calibration of
  the gain-alone deck against the full-context one read 0.0953 against 0.0271 % at tt (a difference
  of 0.068 %, the architecture asks 0.01). Cause: both decks read VID at G1E's fall and U at Q2E's
  fall at the lines' 50 % points, where the opening switch's kick (0.1-0.2 mV) is already in the
  node, caught at different points of its swing by the two decks (an internal clkgen gate's
  crossing, a bench source's 50 %); scratch runs of both decks read the same U and VID to 0.01 mV
  2 ns before the edges. Fix: both decks read 0.5 ns before the line starts to fall, where int1's
  and the stage's tops still hold what they sample. The difference then read -0.0006 % (the
  previous clkgen's widths, tt, nominal), and gain_err at tt reads 0.056 % where the edge reading
  gave 0.027 %: CI's earlier gain figures were edge readings. The gain-alone deck no longer moves
  with edge speed, gap or lead (0.0565 % with 0.6 ns edges, 7 ns gaps and 2 ns leads).
- **The drawn stage is not reset in the contract's 28 ns at ss_cold (extracted gain2, open).** With
  gain2 alone at the contract's minimum widths the extracted gain2 reads 0.065 / 0.069 % at tt /
  ff_hot but 38.1 % at ss_cold (gain 2.77; the grounds' differential at RE's fall 23.8 mV): 9.7 % with
  a 40 ns R slot and 0.38 % with 61 ns (signoff sim of the drawn core's configuration). The
  schematic gain2 at 28 ns reads 0.029-0.046 % at ss_cold with mismatch. Cause, not isolated: the
  drawn reset path (RE's NMOS at VICM, the R TGs and ota_g2's RS with their wiring) is several
  times slower at ss_cold than sw_ron's 2.3 ns schematic figure. This clkgen gives 47.1 ns at
  ss_cold; the contract's 28 ns is what the gain bench holds the drawing to. Next: the reset path
  on the extraction (the redraw issue). Later (2026-12-27): with R9's sw_boot 1.193 %, and the cause
  measured: the drawn switches' narrow fingers, fixed in the layout (Layout of gain2, attempts 2-3).

## Noise referred as built (noise_in; noise bench, 85 C, schematic, `signoff sim`, 2026-12-25)

- **noise_in missed once ota_g2's terms follow the stage as built.** Cause: the bench referred
  ota_g2's phase-1 term with the published stage's c1/c1' (grounds held) and its 1/f with
  (2 + c1/c1')/2. With the grounds' common mode free, as gain2 is built, the charge equations give
  U = 2 VID - 2 d1 - (1 + c2/c1) d2 (model/stage.py, ground_factors; tests/test_stage.py: 2 and 2):
  phase 1's term enters twice, a slow offset four times. Fix: the bench takes every term to U with
  its factor and prints it; vn_uv then read 13.53 / 13.10 / 14.04 uV at tt / ss_cold / ff_hot (commit
  dce3ea9), against 13. gain2's kT/C was then split the same way (phase 1's sampling 2kT/C at VIN,
  the grounds' reset charge, which reaches U as dQ/c1, about kT/C, phase 2's paths at most kT/C):
  about 4kT/C at VIN, as the bench had it (a first split without the reset's charge read 3kT/C and
  was wrong).
- **Attempt 1: room in the other terms only.** ota_i1 with four times the area in its pair, sinks
  and PMOS units (W/L kept): 12.60 / 12.13 / 13.14 uV, still missed at ff_hot; ota_i1's unity gain
  halved (10.5 -> 5.0 MHz at tt) and its common-mode loop gain at 10 Hz fell to -4.4 dB at ff_hot
  (stab_i1). With 1 pF more on int1's outputs: 13.08 at ff_hot. ota_g2's Rz 8u -> 6u alone (less
  resistor noise): 13.18 / 12.85 / 13.58. Set aside.
- **Attempt 2: ota_g2's stage 1 and Cc 1.5 times.** Tail 150 uA (sinks, cascodes, PMOS loads in
  step; pair 46 units), Cc 6.75 pF: with Rz 5.33u (Rz Cc held) 12.41 / 12.14 / 12.75 uV but pm_ota
  66.3-68.6 deg, since what sets the zero is Cc (Rz - 1/gm of the drivers), not Rz Cc; with Rz 6.2u
  pm 71.8-74.4 deg but 12.92 uV at ff_hot, and the larger pair's gate slowed phase 1: stab_g2 fd1
  11.56 MHz at ss_cold against 12.08 for the 4.5 pF cut. CMC on 3 of the VN branch's 10 units gave
  pm_cmfb 62.4-66.6 deg with the sinks at three times the diode; 2 of 10 gave 67.0-71.2.
- **Attempt 3: stage 1 at 1.5 times, Cc 6.14 pF, Rz 6.6u, CMC 2 of 10** (with attempt 4's ota_i1):
  noise_in met, 12.06 / 11.70 / 12.49 uV; stab_g2 pm 71.7-74.2 / 67.0-71.2 deg, fd1 16.54 / 12.75 /
  21.04 MHz (faster than the 4.5 pF cut); iota_ua 569.6 at tt (+97 uA); gain2 redrawn, DRC, LVS, PEX
  clean after ties were added for LU.a in the wider rows. But gain_ab at ss_cold (8 fixed-seed
  samples, schematic) read 0.574, 0.523, 0.504, 0.926, 0.566, 0.218, 0.691 % (samples 1-4, 6-8;
  sample 5 stopped at 9.20 us at node vcm), gain_a and gain_b alike (2.0115 and 2.0115 in sample 1),
  against 0.024-0.236 % for the 4.5 pF cut: the listed gain_err miss grew, so the attempt was left
  out. The 1.64 pF cut read 0.009-0.026 % with the same seeds: at ss_cold the error grows with Cc at
  a held small-signal GBW, so the cause is large-signal (not isolated; the output stage's fixed
  110 uA into Cc and its load is the likeliest). overload_stress also stopped in ngspice at 1.03 us
  of its -40 C run ("timestep too small" at node vcm) with this ota_g2.
- **Attempt 4 (taken, noise_in still missed): gain2 unchanged, ota_i1's pair at 480 um2 a side and
  its tail at 35 uA** (sinks 12 units). Doubling the pair alone cut int1's unity gain to 9.71 / 11.10
  / 8.51 MHz (its gate lowers int1's feedback factor) and doubled sw_ron's int1 integrating-path
  residue at ff_hot; the tail brings it back: ugf 10.58 / 12.10 / 9.25 MHz (10.52 / 11.85 / 9.41
  before). noise_in: see results.md (missed at ff_hot). ota_g2's Rz at 6-7u would close the row
  (12.70-12.90 uV at ff_hot with this ota_i1) but slows phase 1 at ss_cold (fd1 11.34-11.65 MHz
  against 12.08), where sw_path and gain_err miss already; ota_i1's sinks and PMOS units at twice
  their area too read 13.03 uV and left int1's common-mode loop at -1.3 dB at ff_hot.
- **sw_ron's typed crossovers were stale.** They were the 1.64 pF ota_g2's (fd1 14.24 MHz at
  ss_cold), so sw_path read 9.9e-4 at ss_cold for the 4.5 pF cut; with that cut's own crossovers
  (stab_g2, 2026-12-25) the bench reads more (results.md). Fix (2026-12-26): the crossovers are
  an OTA loop contract, each a minimum a corner that sw_ron uses and that a project row on the stab
  bench holds (fc_g2_amp_*, fc_g2_ph1_*, fc_i1_int_*, fc_i1_hold_*, fc_i2_int_*), so a slower OTA
  fails its own row instead of leaving sw_ron optimistic. The same rerun showed that the worst path
  is int2's phase-1 path (VR8 TG and top switch, ota_i2's loop) at ss_cold and tt and int1's DAC
  path at ff_hot, not gain2's phase-1 feedback path, as the pending list and results had said.
- **What gain2's phase-1 feedback path needs at ss_cold (arithmetic on sw_ron's and stab_g2's figures
  of 2026-12-26, branch sw-path; nothing changed in gain2 or ota_g2).** The path is 16.79 ns
  against 13.5: 3.52 ns of switches (feedback TG 0.445 kohm + top 0.088 kohm on 6.6 pF) and ota_g2's
  phase-1 loop at the contract's 12.0 MHz, 13.26 ns, which alone is nearly the whole tenth of the
  135 ns slot. With today's switches the loop needs 16.0 MHz at the rule's edge, 16.8 MHz for a
  residue near 3e-5 (1.4 times); with no switch resistance at all 11.8 MHz would do, so every
  100 ohm of switch costs about 0.8 MHz. Routes and their price: (1) Cc down 1.4 times: ota_g2's
  sampled thermal noise goes as kT over Cc, so its 10.27 uV at ff_hot becomes about 12.1 and vn_uv
  about 14.8 against 13; (2) gm1 up 1.4 times at the same Cc (noise held): in moderate inversion
  about 1.6 times stage 1's current and the output stage in step to keep the second pole, roughly
  +150 uA at tt, which with this branch's +79 uA puts idd_active near 860 uA against 800; a larger
  Cc for noise makes it worse and, by the entry above, slows ss_cold's large-signal settling;
  (3) fewer ohms and less capacitance in the path: a feedback switch of about 0.17 kohm (the
  bootstrapped VCM switch's figure) leaves 1.70 ns of switches and asks 13.5-14.1 MHz, and sheds
  part of the 0.6 pF of TG junctions on each output (design review R4), which speeds the loop
  itself; but that switch sits on U, which reaches the rails at a 1.2 FS overload, where a booster
  from that terminal exceeds the kit's ratings unless its discharge path is stacked (cells/int1.sp,
  sampling switches). Route (3), then (2) within what the integrators leave of the 800 uA, is the
  order that keeps noise_in where it is. The same loop at 12.2 MHz in the amplify phase (10.6 now)
  closes gain2's flip path (1.0e-4) and int1's sampling path (9.1e-5) with today's switches.

- **stab_i1 and stab_i2 read their OTAs at 10 uA at every corner (fixed, branch sw-path, merged).** bias gives 5.2-6.9
  uA at ss_cold and 13.8-15.9 uA at ff_hot (rows ib_*), so at ss_cold the stab benches' crossovers,
  and the OTA loop contract's minimums taken from them, were 1.5-1.8 times what the circuit gives
  (ota_i2 6.11 against 10.99 MHz, ota_i1 7.90 against 12.10 integrating; scratch, branch sw-path,
  2026-12-26). Fix (branch sw-path): both benches take IB at the band's low
  end for the corner, as gain_ab does, with ota_i1, ota_i2 and the integrators' switches
  widened to meet the path rule.

- **stab_g2 read ota_g2 at bias's nominal current (fixed in the bench 2026-12-27; the contract rows
  it exposed are open).** gain_ab, stab_i1 and stab_i2 took IB at bias's band low end, but stab_g2
  took IBG2 and VICM from bias blocks in the deck, at nominal matching (5.90 uA at ss_cold against
  the band's 5.2). The OTA loop contract's ota_g2 rows (fc_g2_*) had been rounded down from those
  readings, so sw_ron's paths through ota_g2 assumed a loop 7-12 % faster than the band's low end
  gives. Fix: each copy's IB from a bench sink at the band's low end and VICM at its high end
  through 2 kohm and 20 pF, as gain_ab. With sinks in place of the bias blocks the operating point
  also has a solution with the outputs at the rail (ss_cold at the band's high end, scratch: ota_g2
  at 100 uA instead of about 330), and tt's open-loop copy 3 did not converge at the low end; a
  nodeset at mid-rail on the loop copies' outputs gives the right one in both. Figures (schematic,
  `signoff sim`, 2026-12-27): fd2 13.49 / 9.51 / 17.60 MHz at tt / ss_cold / ff_hot against the
  rows' 14.5 / 10.6 / 18.4, fd1 14.57 / 10.63 / 19.14 against 15.7 / 12.0 / 20.1 (missed, pending);
  pm_ota_deg 74.63 / 71.64 / 73.18 and pm_cmfb_deg 70.94 / 71.84 / 69.05 (met; 76.27 / 73.93 /
  74.25 and 71.56 / 72.91 / 69.40 at the nominal current in CI's run of a506a93). At the band's high
  end the margins read higher (pm_ota_deg 78.76 / 77.30 / 75.88, scratch), so the low end is the
  one read. The drawn core's configuration no longer needs the undrawn bias block.
- **ota_g2's loops short of the loop contract at the band's low end (fixed 2026-12-27 in bias).**
  With IBG2 at 10 uA (4 core devices), ota_g2 crossed over 7-12 % under the contract's minimums at
  the band's low end (fd2 13.49 / 9.51 / 17.60 MHz against 14.5 / 10.6 / 18.4). Cause: the
  minimums were set from the nominal current, and the band's low end is up to 12 % under it.
  ota_g2 is drawn, so its own ratios stay; fix in bias: IBG2's four copies at 1.1 times the core
  device's width. A 1.175 times wider copy gave 1.20 times the current (the 2u device loses about
  0.25u of width), which would put idd_active at about 800 uA; 1.1 times gives 1.10-1.13 times
  (bias_start nominal runs against IBI1, the unchanged copy).
  Figures (schematic, `signoff sim`, 2026-12-27): the band 10.2-11.9 / 6.0-7.6 / 15.5-17.3 uA at tt
  / ss_cold / ff_hot (bias_start, nominal and 8 samples); at its low end fd2 15.15 / 10.76 / 19.59
  MHz, fd1 16.48 / 12.28 / 21.47 (met), pm_ota_deg 77.30 / 74.39 / 75.50, pm_cmfb_deg 71.97 / 73.03
  / 69.87; gain_err 0.0566 / 0.0135-0.0203 / 0.0630-0.0643 % over the 8 samples (0.0577 / 0.0202-
  0.0334 / 0.0635-0.0647 before). Cost: noise_in 12.93 / 12.43 / 13.50 uV at 85 C (12.79 / 12.32 /
  13.33 before; still missed at ff_hot) and about 50 uA more at tt (iota_ua 494.0 at the band's low
  end against 436.2 at the old one).
  Left open: on the drawn leaves (the core configuration's stab_g2, CI's run of e27275c) the amplify
  loop at ss_cold crosses at 10.54 MHz, under the contract's 10.6; the contract's rows hold the
  schematic, which reads 10.76.

## The ideal model (model_ideal; numpy, 2026-12-26)

- **One record's SQNR slope is decided by the tone bin.** The first cut took the slope from a
  single 65536-point record. Over every odd tone bin from 3 to 127 (-6 dBFS, Hann) it read 14.48 to
  15.64 dB/octave (mean 15.08, 25 of the 63 bins under the row's 15.0). Cause: at OSR 256 the band
  holds 128 bins, so the in-band noise of one record scatters by about 0.3 dB an octave in the
  slope, while a second-order NTF gives 50 log10 2 = 15.05. Fix: the bench averages the in-band
  noise power over one record on each of those 63 bins (no bin chosen) and prints the single
  records' extremes beside it: 15.052 dB/octave, a margin of 0.05 that is the loop's own.

## The model with block-run parameters (bench model; 2026-12-26)

- **The bench did not complete at ss_cold (fixed with R9).** model/blocks.py runs
  benches/gain_ab.sp nominal at the corner, and at ss_cold that run stopped at 10.61 us with
  "timestep too small" at node vcm: design review R9's stop, so the bench exited 1 and row sndr was
  not measured there. The same deck with VICM's resistor and capacitor written as numbers completed
  (scratch, gain 2.00069; the model then read 80.02 dB), but the bench runs the decks as they are.
  Fix: R9's, in sw_boot (Simulation, above); the bench now completes at ss_cold: sndr_db 79.57
  (`signoff sim signoff/argent_delta.toml model --corner ss_cold`, 2026-12-26, schematic block
  runs; docs/results.md).
- **The stretch (80 dB at tt) is missed on noise.** tt reads 78.50 dB with vn 11.84 uV at 27 C (78.73 with the noise as one sequence);
  the same record without noise reads 84.3 dB, so the input noise is the larger term. For 80 dB
  on this record the in-band total at VIN must stay under 10.6 uV, which leaves about 8.4 uV for
  vn beside the record's 6.4 uV of quantisation noise. The finite OTA gains cost nothing visible
  (85.8 dB with ff_hot's gains and leaks, no noise).
- **The clip deck's first cuts (benches/clip.sp, scratch runs through model/blocks.py's rewrite,
  2026-12-27, schematic).** (1) With the stab decks' DC paths (1e12 H to the grounds, 1e15 H to
  CMC) the transient stopped at its first point ("timestep too small; initial timepoint", node
  ib1p, tt); 1e9 ohm in their place ran, but would leak up to a sixth of int2's 3.5-3.8 nA ramp
  current at its edge.
  Fix: the differential paths are switches that open at 1 ns (roff 1e15 ohm). (2) With CMC and the
  grounds left to the frozen phase-1 network over the 100 us ramp, ff_hot read int2's edge at
  271 mV per side against 566 mV at tt: the outputs' common mode fell 0.3 V in the first 20 us.
  CMC, floating on C1 with no refresh, ran down at about 17 mV/us, some 10 nA on its 0.65 pF
  (leakage of the devices on it at 85 C, not separated further); the clocked CMFB refreshes it
  every cycle. Fix: CMC held at the switched-capacitor CMFB's steady state through
  100 kohm and the grounds' mean at VICM with equal currents into both; ff_hot then read 592 mV.

- **The planted ota_i1 stopped the clip deck at ss_cold (fault_circuit_model; CI's run of 77405b6,
  2026-12-27).** With the input pair at one finger a side, int1's output at ss_cold still followed
  its charge at the sweep's end: 0.489 V per side at 100 us with g at 0.51 of its value near the
  common mode, so g never fell to one half, the deck's measure found no edge, bench model exited 1,
  and the fault was caught as an error instead of by sndr (scratch copy of the fault's deck, one
  ngspice run, 2026-12-27). Cause: an OTA of lower gain lags its charge, and the sweep ended where
  an ideal integrator's output is 0.1 V past the rail. Fix: the transient runs on to 1.5 tsw at the
  same rate; the same copy then read int1's edge at 492 mV (found at 101.3 us). A clean design's
  edges are reached before 100 us, so its figures stay as they were; a level not reached still
  fails the deck.
