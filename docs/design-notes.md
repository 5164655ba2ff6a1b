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
    cells/sw_boot.sp (8 MOS, 96 fF boot capacitor, boot terminal at VCM) for the bottoms' VCM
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

- **Clock drivers sized for stand-in loads (this revision; clk_order, schematic).** With the path-rule
  switches each gain-stage line drives 0.1-0.95 mm of gate, not the 50-100 fF of cmim stand-ins that
  clk_order had: the old drivers gave S2 a 5.9 ns edge at ss_cold and the A-cycle lines never pulsed
  there. Fix: each of S1, S2, F1, F2 and R an inv_16 from an active-low nand2, each complement an
  inv_16 driven from its loaded true line; clk_order loads each line with kit MOS gates of the widths
  the cells put on it. Two gaps read the wrong node (phase 1's from the internal G1 gate, R's from R
  while V1/V2 fall after it): each gap now starts from a gate on the loaded complements. Bench: the
  A/B- and D-gated lines have no complete second pulse before EN falls, so only their first edges
  are measured. clkgen: 195 MOS (was 169), 27.8 uA at tt.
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

