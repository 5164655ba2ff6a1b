# Argent-Delta blocks: ports, phases and conventions

This page fixes the names that every cell and bench uses. The specification's budgets are in the
architecture; this page only says how the blocks join.

## Conventions

- Supplies VDD, VSS. Every digital line swings rail to rail; every phase line is active high.
- OTAs: `V(OUTP) - V(OUTN) = +A * (V(INP) - V(INN))` at low frequency (INP to OUTP is
  non-inverting). A feedback capacitor from INP therefore goes to OUTN, from INN to OUTP.
- PD is active high (power down); EN is active high (enable). PD clamps every bias, cascode and CMC
  line to its off rail; nothing draws current from VCM, the references or the inputs in power-down.
- IB: every OTA has one bias input IB, a diode-connected PMOS inside the OTA whose drain the bias
  block pulls down with a 10 uA NMOS mirror output. V(IB) is therefore about VDD - 0.55 V.
- CMFB reference: each CMFB's VBCM is tied, at the level above, to the IB net of its OTA. Each OTA
  is built so that CMC = V(IB) gives its nominal output common mode (CMC drives PMOS current
  sources that are ratioed copies of the IB diode).
- VICM (about 0.3 V) comes from the bias block and sets every virtual ground; VCM = VDD/2 comes from
  the bench and sets every output common mode.
- MOS: sg13_lv_nmos / sg13_lv_pmos with as/ad/ps/pd on every device (as = ad = W*0.34u,
  ps = pd = 2*(W+0.34u) for a single finger); capacitors cap_cmim, resistors rppd.

## Phases (clkgen outputs; T = 390.625 ns, CLK from the bench, 50 % duty)

Each cycle starts at CLK's rise. Cycles alternate A, B, A, ... (A/B toggles at R's rise, while
every A/B-gated line is low; EN low resets the toggle to A and holds every line low). Phase 1's
lines end on CLK's fall delayed by about 5 ns (clkgen's ckd), so that CLK's high half holds the
gap, the R slot, a second gap and phase 1. Clock contract (architecture; rows clk_r_slot,
clk_phase1, clk_phase2, clk_gap, clk_edge on clk_order): R >= 28 ns, S >= 135 ns, F >= 175 ns, gaps
>= 3 ns, edges <= 1.5 ns at every corner.

| line | high when |
|---|---|
| Q2, Q2B | phase 2: CLK low, after the non-overlap gap (Q2B its complement) |
| Q2E | early phase 2: falls before Q2 (integrators' sampling tops) |
| Q1, Q1B | integrators' phase 1: CLK high, after the non-overlap gap (Q1B its complement) |
| Q1E | early integrators' phase 1: falls before Q1 |
| R, RB | gain2 reset slot: from Q1's rise, 28 ns or more by the clock contract (RB its complement) |
| RE | early R: falls before R |
| G1 | gain2's phase 1 (internal to clkgen): from R's end plus the gap to CLK's fall delayed by about 5 ns (135 ns or more by the clock contract) |
| G1E | early G1 (internal to clkgen): falls before G1 |
| S1, S1B | G1 in cycle A (pair 1 samples VIN; pair 2 bottoms in feedback) |
| S2, S2B | G1 in cycle B (pair 2 samples VIN; pair 1 bottoms in feedback) |
| F1, F1B | Q2 in cycle A (pair 1 flipped: bottoms to OUT, tops crossed) |
| F2, F2B | Q2 in cycle B (pair 2 flipped) |
| V1, V1B | R, or Q2 in cycle B (pair 1 bottoms to VCM) |
| V2, V2B | R, or Q2 in cycle A (pair 2 bottoms to VCM) |
| T1 | R, or G1E, or Q2 in cycle B (pair 1 tops to their own ground) |
| T2 | R, or G1E, or Q2 in cycle A (pair 2 tops to their own ground) |
| DP, DPB | Q1 and D and not DB (DAC: P side to VREFP / VR8P, N side to VREFN / VR8N) |
| DN, DNB | Q1 and DB and not D (DAC: P side to VREFN / VR8N, N side to VREFP / VR8P) |

Lines that must never overlap (clk_order measures the least gap, >= 3 ns at every corner):
Q1-Q2, R-G1 (as RE/R against S1/S2 and T*), S*-F*, V*-S*/F* of the same pair, T*-F* of the same
pair, DP-DN, Q2-DP/DN.

## Cells (cells/CELL.sp, one .subckt a file)

| cell | ports, in order |
|---|---|
| ota_g2 | VDD VSS INP INN OUTP OUTN CMC IB PD RS (RS: gain2's R line, empties the Miller capacitors) |
| ota_i1, ota_i2 | VDD VSS INP INN OUTP OUTN CMC IB PD |
| cmfb_g2, cmfb_i1, cmfb_i2 | VDD VSS OUTP OUTN CMC VCM VBCM PD P1 P1B P2 P2B |
| gain2 | VDD VSS VINP VINN OUTP OUTN VCM VICM IB PD RST RE R RB S1 S1B S2 S2B F1 F1B F2 F2B V1 V1B V2 V2B T1 T2 Q1 Q1B Q2 Q2B |
| int1 | VDD VSS UP UN XP XN VREFP VREFN VCM VICM IB PD RST Q1 Q1B Q1E Q2 Q2B Q2E F1 F1B F2 F2B DP DPB DN DNB |
| int2 | VDD VSS XIP XIN XP XN VR8P VR8N VCM VICM IB PD RST Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB |
| comp | VDD VSS INP INN CLK EN Q QB |
| clkgen | VDD VSS CLK EN D DB RE R RB S1 S1B S2 S2B F1 F1B F2 F2B V1 V1B V2 V2B T1 T2 Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB |
| bias | VDD VSS EN IBG2 IBI1 IBI2 VICM |
| seq | VDD VSS CLK EN RST VALID (from rtl/seq.sv by Yosys; two views: kit transistor cells, build/seq/seq.sp, and the gate-level netlist in d_cosim, cells/seq_cosim.sp) |
| adc_top | VDD VSS VINP VINN VCM VREFP VREFN VR8P VR8N CLK EN DOUT VALID |

cells/gain2.sp includes cells/sw_boot.sp and cells/gain2_caps.sp as $ROOT/cells/..., so a deck that includes it must run with ROOT set to the project's root.

CMFB phases: P1/P1B and P2/P2B are two non-overlapping phases and their complements; every stage
connects Q1/Q1B to P1/P1B and Q2/Q2B to P2/P2B. The comparator's CLK is Q2 (it evaluates at Q2's
rise, resets while Q2 is low); its EN is the sequencer's reset, inverted (EN low: precharged, Q = 0).
