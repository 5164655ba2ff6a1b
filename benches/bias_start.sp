bias_start: bias start-up from zero current, on an EN step and on a slow VDD ramp; VICM under its load
* Copy S: VDD on, EN steps at 0.5 us (1 ns edge, 1 kOhm driver). Copy R: VDD ramps from 0 over
* 20 us from 0.5 us with EN tied to it (power-on). Each IB output drives a PMOS diode as an OTA's IB
* input (2 x 8u/2u) plus 160 um2 of PMOS gate (the OTA's tail and mirror gates).
* t_settle: from EN's rise (or the ramp's start) to the last time any output current is outside
* +-5 % of its final value.
*
* Copy S's VICM carries the circuit's load (design review N3), built from cap_cmim and kit NMOS
* switches whose gates bench pulses drive through 1 kOhm with 1 ns edges:
*  - RST (high from the start to 3.6 us after EN, as the sequencer's): int1's two grounds, each with
*    32 pF of Cf1 to its output held at VCM, int2's two grounds (Cf2 0.5 pF to VCM) and gain2's two
*    grounds (0.5 pF each: wire and the input pair's gates) tied to VICM through 1u NMOS, as in the
*    cells.
*  - Every cycle (T = 390.625 ns from 0.6 us), two switched capacitors of 6 pF each (4 x 1.5 pF
*    tops): CA, precharged to 0.27 V in phase 1, joins VICM in the R slot (5-45 ns) and pulls it down
*    by about 0.4-0.7 pC; CB, precharged to 0.45 V, joins VICM in Q2E (200-385 ns) and pushes it up
*    by about as much. Sized from a scratch run (gain2 + clkgen + int1 as gain_ab, VICM from an ideal
*    0.355 V source, tt, 2026-12-23, schematic): in steady cycles the R slot moved 0.09 pC in and back
*    out, Q2E 0.09-0.19 pC out of the circuit; in the first cycles after RST's release Q2E moved up to
*    1.0 pC. The bench takes a few times the steady charge in both directions every cycle.
*  - The load runs in every cycle up to cycle 64; cycles 64-66 are idle (VICM's unloaded level V0),
*    cycle 67 carries one R slot and one Q2E event, then the load is idle to the end.
* Prints (besides the rows above): ib_g2_ua, ib_i1_ua, ib_i2_ua (copy S's IBG2, IBI1, IBI2 outputs,
* each the mean current into its load over the last microsecond; iout_ua is IBG2's), vicm_v (VICM just before the R slot of the last loaded cycle),
* vicm_settle_us (EN to the last pre-R-slot sample more than 1 mV from vicm_v; VALID comes about
* 6.7 us after EN), vicm_step_mv (largest deviation from the pre-R-slot level over the last 8 loaded
* cycles), vicm_event_mv (largest deviation from V0 in cycle 67), vicm_recover_mv (|VICM - V0| one
* cycle after cycle 67's R slot, where the next R slot would begin), q_r_pc, q_q2e_pc (charge moved
* by the two events of cycle 67, positive into the load), vicm_idle_v (V0).

.param tclk=390.625n tc0=0.6u na=64 nb=67
.param ta={tc0 + na*tclk} tb={tc0 + nb*tclk}

VDD VDDS 0 {vdd}
RDD VDDS VDD 1
VEN ENS 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
REN ENS EN 1k
VMB VDD VDDB 0
XBS VDDB 0 EN S1 S2 S3 VICMS bias
VMS1 VDD LS1 0
XLS1 S1 S1 LS1 LS1 sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGS1 VDD S1 VDD VDD sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VMS2 VDD LS2 0
XLS2 S2 S2 LS2 LS2 sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGS2 VDD S2 VDD VDD sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VMS3 VDD LS3 0
XLS3 S3 S3 LS3 LS3 sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGS3 VDD S3 VDD VDD sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- copy S: VICM's load ----
* VCM (reference buffer, from the bench) and the load's precharge levels, through 100 ohm
VCMB VCMBS 0 {vdd/2}
RCMB VCMBS VCMB 100
VLOS VLOS 0 0.27
RLO VLOS VLO 100
VHIS VHIS 0 0.45
RHI VHIS VHI 100
* RST: high until 3.6 us after EN
VRST RSTS 0 pwl(0 {vdd} 4.1u {vdd} 4.101u 0)
RRST RSTS RSTG 1k
* int1's grounds: Cf1 32 pF (146 um square) to the output held at VCM; RST switch 1u NMOS
XRG1P VICMS RSTG G1P 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG1N VICMS RSTG G1N 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCF1P G1P VCMB cap_cmim w=146u l=146u
XCF1N G1N VCMB cap_cmim w=146u l=146u
* int2's grounds: Cf2 0.5 pF (18.25 um square) to VCM
XRG2P VICMS RSTG G2P 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG2N VICMS RSTG G2N 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCF2P G2P VCMB cap_cmim w=18.25u l=18.25u
XCF2N G2N VCMB cap_cmim w=18.25u l=18.25u
* gain2's grounds: 0.5 pF each (18.25 um square) to VSS
XRGAP VICMS RSTG GAP 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGAN VICMS RSTG GAN 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCGAP GAP 0 cap_cmim w=18.25u l=18.25u
XCGAN GAN 0 cap_cmim w=18.25u l=18.25u
* phase pulses (0 to vdd, 1 ns edges), cycle start tc0 + k T
VPR PR 0 pulse(0 {vdd} {tc0 + 5n} 1n 1n 39n {tclk})
VPL PL 0 pulse(0 {vdd} {tc0 + 60n} 1n 1n 129n {tclk})
VPQ PQ 0 pulse(0 {vdd} {tc0 + 200n} 1n 1n 184n {tclk})
VPH PH 0 pulse(0 {vdd} {tc0 + 5n} 1n 1n 184n {tclk})
* window on the VICM-side switches: on to cycle na, off to cycle nb, on for cycle nb, then off
VWIN WIN 0 pwl(0 1 {ta} 1 {ta + 1n} 0 {tb} 0 {tb + 1n} 1 {tb + tclk} 1 {tb + tclk + 1n} 0)
BGR GRS 0 v = v(PR)*v(WIN)
RGR GRS GR 1k
BGQ GQS 0 v = v(PQ)*v(WIN)
RGQ GQS GQ 1k
RGL PL GL 1k
RGH PH GH 1k
* CA: 6 pF (63.25 um square) to VSS; to VLO in phase 1, to VICM in the R slot
VQA VICMS QA 0
XSAR QA GR TA 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSAL VLO GL TA 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCA TA 0 cap_cmim w=63.25u l=63.25u
* CB: 6 pF to VSS; to VHI in phase 1, to VICM in Q2E
VQB VICMS QB 0
XSBQ QB GQ TB 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSBH VHI GH TB 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCB TB 0 cap_cmim w=63.25u l=63.25u

* ---- copy R: slow VDD ramp ----
VDR VDRS 0 pwl(0 0 0.5u 0 20.5u {vdd})
RDR VDRS VDR 1
REN2 VDR ENR 1k
XBR VDR 0 ENR R1 R2 R3 VICMR bias
VMR1 VDR LR1 0
XLR1 R1 R1 LR1 LR1 sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGR1 VDR R1 VDR VDR sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VMR2 VDR LR2 0
XLR2 R2 R2 LR2 LR2 sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGR2 VDR R2 VDR VDR sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VMR3 VDR LR3 0
XLR3 R3 R3 LR3 LR3 sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGR3 VDR R3 VDR VDR sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.save i(vms1) i(vms2) i(vms3) i(vmr1) i(vmr2) i(vmr3) i(vmb) i(vqa) i(vqb) v(vicms)
.csparam tclk_c={tclk}
.csparam tc0_c={tc0}
.csparam na_c={na}
.csparam ta_c={ta}
.csparam tb_c={tb}
.control
set num_threads=1
tran 2n 30u
let tend = 30u
* final values: mean over the last microsecond
meas tran fs1 avg i(vms1) from=29u to=30u
meas tran fs2 avg i(vms2) from=29u to=30u
meas tran fs3 avg i(vms3) from=29u to=30u
meas tran fr1 avg i(vmr1) from=29u to=30u
meas tran fr2 avg i(vmr2) from=29u to=30u
meas tran fr3 avg i(vmr3) from=29u to=30u
meas tran fb avg i(vmb) from=29u to=30u

let es = max(max(abs(i(vms1)-fs1)-0.05*abs(fs1), abs(i(vms2)-fs2)-0.05*abs(fs2)), abs(i(vms3)-fs3)-0.05*abs(fs3))
let er = max(max(abs(i(vmr1)-fr1)-0.05*abs(fr1), abs(i(vmr2)-fr2)-0.05*abs(fr2)), abs(i(vmr3)-fr3)-0.05*abs(fr3))
meas tran tls when es=0 fall=last
meas tran tlr when er=0 fall=last
let t_settle_us = (tls - 0.5u)*1e6
let t_settle_ramp_us = (tlr - 0.5u)*1e6
let iout_ua = fs1*1e6
* each IB output's settled current (copy S, into its OTA-like load): the band that the gain bench
* and the other blocks' benches take their IB from (architecture, clock and bias contract)
let ib_g2_ua = fs1*1e6
let ib_i1_ua = fs2*1e6
let ib_i2_ua = fs3*1e6
let ibias_ua = fb*1e6
let ramp_ratio = fr1/fs1

* VICM: pre-R-slot samples (2 ns after each cycle's start), the last loaded one as the final level
let tlast = tc0_c + (na_c - 1)*tclk_c + 2e-9
meas tran fv find v(vicms) at=$&tlast
let tset = 0.5e-6
let k = 0
while k lt na_c
  let tk = tc0_c + k*tclk_c + 2e-9
  meas tran vk find v(vicms) at=$&tk
  if abs(vk - fv) gt 1e-3
    let tset = tc0_c + (k + 1)*tclk_c + 2e-9
  end
  let k = k + 1
end
let vicm_settle_us = (tset - 0.5e-6)*1e6
* last 8 loaded cycles
let tw0 = tc0_c + (na_c - 8)*tclk_c
let tw1 = tc0_c + na_c*tclk_c
meas tran vwmax max v(vicms) from=$&tw0 to=$&tw1
meas tran vwmin min v(vicms) from=$&tw0 to=$&tw1
let vicm_step_mv = 1000*max(vwmax - fv, fv - vwmin)
* single event in cycle nb against the idle level V0
let te0 = tb_c + 2e-9
let te1 = tb_c + tclk_c + 2e-9
let tq = tb_c + 190e-9
meas tran v0 find v(vicms) at=$&te0
meas tran vemax max v(vicms) from=$&te0 to=$&te1
meas tran vemin min v(vicms) from=$&te0 to=$&te1
meas tran ve1 find v(vicms) at=$&te1
meas tran qr integ i(vqa) from=$&te0 to=$&tq
meas tran qq integ i(vqb) from=$&tq to=$&te1
let vicm_event_mv = 1000*max(vemax - v0, v0 - vemin)
let vicm_recover_mv = 1000*abs(ve1 - v0)
let q_r_pc = qr*1e12
let q_q2e_pc = qq*1e12
echo "t_settle_us = $&t_settle_us"
echo "t_settle_ramp_us = $&t_settle_ramp_us"
echo "t_ramp_us = 20"
echo "iout_ua = $&iout_ua"
echo "ib_g2_ua = $&ib_g2_ua"
echo "ib_i1_ua = $&ib_i1_ua"
echo "ib_i2_ua = $&ib_i2_ua"
echo "ibias_ua = $&ibias_ua"
echo "vicm_v = $&fv"
echo "vicm_idle_v = $&v0"
echo "vicm_settle_us = $&vicm_settle_us"
echo "vicm_step_mv = $&vicm_step_mv"
echo "vicm_event_mv = $&vicm_event_mv"
echo "vicm_recover_mv = $&vicm_recover_mv"
echo "q_r_pc = $&q_r_pc"
echo "q_q2e_pc = $&q_q2e_pc"
echo "ramp_ratio = $&ramp_ratio"
.endc
.end
