# Design notes: failures met, with cause and fix

Each entry: what failed, why, what changed. Figures name the run (bench, corner) and say schematic,
extracted or model.

## Switches and headroom

- **Transmission gate at VCM, slow and cold.** A TG of Wn 4u / Wp 8u (L 0.13u) measures 18.7 kohm at
  0.54 V at ss, 1.08 V, -40 C (scratch .op sweep of the kit's devices, schematic), against 1.1 kohm at
  0.6 V at tt. The NMOS's threshold with body effect at a 0.54 V source leaves almost no overdrive,
  and the PMOS has none (|Vtp| 0.50 V): the review's "about 0.1 V of NMOS overdrive" does not hold at
  the switch's own source level. A gate driven to 1.7 V brings a 1u NMOS to 0.9 kohm there. Cause: a
  1.08 V supply with mid-rail VCM. Fix (open): boosted gate drive for the VCM-level switches of gain2
  and int1, or a lower VCM, before the slow-cold corner can close; the first cut sizes the switches
  for the typical corner.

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
