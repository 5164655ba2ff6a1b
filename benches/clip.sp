clip: where each integrator's output stops following its charge (int1, int2 in phase 1)
* ota_i1 + cmfb_i1 in int1's network and ota_i2 + cmfb_i2 in int2's (as cells/int1.sp and
* cells/int2.sp, with their own switch devices and wire loads; X2 also carries the comparator's
* gates, 20 fF a side as stab_i2), frozen in phase 1, where the charge arrives: Q1, Q1E and DP on,
* Cs between the DAC level and the virtual ground (the loop's lowest feedback factor).
* Sweep: a differential current into the virtual grounds (a bench instrument) sends charge at a
* constant rate, so an ideal integrator's output would ramp at 2 I/Cf per side, here to 0.1 V past
* either rail in tsw = 100 us, and the transient runs on to 1.5 tsw at the same rate, so an output
* that lags its charge (an OTA of lower gain follows at g well under 1) still reaches its edge inside
* the run. That is slow against the loops (crossovers above 10 MHz) and keeps
* the current through each output at 3 % of its branch's or less (int1: 0.20-0.24 uA against
* 6.9-15.8 uA), so every level is the static one. Two copies an integrator, one ramping each sign.
* Incremental gain g = d(Vod)/dt over its value where Vod/2 passes 25 mV (as near the common mode as
* the start of the ramp lets it be read): the fraction of each charge step that reaches the output,
* beta A/(1 + beta A) with A the OTA's incremental gain at that level, within 1/(beta A) of its
* reference where the OTA's gain is high. The integrator's edge: the level x = Vod/2 (per side, as
* swing's x) where g first falls to 1/2 (6.02 dB, swing's fraction), linear between time points;
* the figure is the lesser of the two signs. Why that is where the loop's state clips: the state is
* the output (int2 samples X1, the comparator reads X2). Below the edge each step reaches the output
* at more than half its size; past it beta A is below 1 and within tens of mV the output takes
* nothing more: the charge that does not reach it stays on the ground, and Cs takes its share away
* at the next sampling. swing's edge is on the OTA's own open-loop gain (6.02 dB below its gain at
* the common mode: a gain budget at the stage's largest swing), where the integrator's output still
* follows to within 1/(beta A); this deck's is where it stops.
* Bias: IB at the high end of the band that bias gives at the corner (rows ib_i1_* and ib_i2_* on
* bias_start, their max): the most current, the least headroom at the outputs. VICM 0.3 V as swing
* and the stab decks.
* Held as the clocked circuit holds them every cycle, and left to the sweep otherwise (bench
* instruments):
*  - CMC at the switched-capacitor CMFB's steady state (C2, refreshed to VCM - VBCM, shares its
*    charge with C1: CMC = V(IB) + Vocm - VCM), through 100 kohm; C1 keeps its fast path. Without
*    it the frozen CMFB's CMC drifts over 100 us at ff_hot (docs/design-notes.md).
*  - the grounds' common mode at VICM (phase 2's top switches): 10 uS on their mean, the same
*    current into both, so no differential charge.
*  - the differential DC path, for the operating point only (grounds at VICM, Vod = 0): a switch
*    from each ground to VICM less half of Vod, open from 1 ns on (roff 1e15 ohm). The stab decks'
*    1e12 H stops this transient at its first point.
* Prints i1_clip_mv, i2_clip_mv (the lesser sign) and *_clip_pos_mv, *_clip_neg_mv (each sign), all
* per side (Vod = 2x). A level that the sweep does not reach fails the deck's measure (the model
* refuses the run).
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp

.param vcm={vdd/2} vicm=0.3
* IB's band high end (bias_start's rows: tt 10.9 / 10.9, ss_cold 6.9 / 6.9, ff_hot 15.8 / 15.9 uA for
* IBI1 / IBI2); the corner is told by {vdd} as gain_ab does
.param ib1={vdd < 1.14 ? 6.9u : (vdd > 1.26 ? 15.8u : 10.9u)}
.param ib2={vdd < 1.14 ? 6.9u : (vdd > 1.26 ? 15.9u : 10.9u)}
* the sweep: xend per side in tsw (the transient below runs on to 1.5 tsw); I = Cf xend/tsw with
* the drawn Cf
* (1.5 fF/um2)
.param tsw=100u xend={vdd/2 + 0.1}
.param cf1={146*146*1.5f} cf2={18.25*18.25*1.5f}

* int1 in phase 1 (DP: Cs bottoms at VREFP / VREFN), sampling switches open; i: the injected current
.subckt clip_i1 DCON VDD VSS VCM VICM VREFP VREFN IB XP XN HI LO i=0
XOTA VDD VSS VG1P VG1N XP XN CMC IB LO ota_i1
XCM VDD VSS XP XN CMC VCM IB LO HI LO LO HI cmfb_i1
XCSP TSP BSP cap_cmim w=36.5u l=36.5u
XCSN TSN BSN cap_cmim w=36.5u l=36.5u
XCFP VG1N XP cap_cmim w=146u l=146u
XCFN VG1P XN cap_cmim w=146u l=146u
XSU_PA BSP VCM LO HI VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NA BSN VCM LO HI VDD VSS int1_tg wn=4u wp=8u m=13
XSU_PB BSP VCM LO HI VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NB BSN VCM LO HI VDD VSS int1_tg wn=4u wp=8u m=13
XST_P TSP VICM LO VSS int1_ns wn=10u
XST_N TSN VICM LO VSS int1_ns wn=10u
XDP_P BSP VREFP LO VDD int1_ps wp=12u
XDP_N BSN VREFN HI VSS int1_ns wn=6u
XDN_P BSP VREFN LO VSS int1_ns wn=6u
XDN_N BSN VREFP HI VDD int1_ps wp=12u
XIT_P TSP VG1N HI VSS int1_ns wn=8u
XIT_N TSN VG1P HI VSS int1_ns wn=8u
XRST_GP VG1P VICM LO VSS int1_ns wn=1u
XRST_GN VG1N VICM LO VSS int1_ns wn=1u
XRST_P XP VCM LO HI VDD VSS int1_tg wn=1u wp=2u
XRST_N XN VCM LO HI VDD VSS int1_tg wn=1u wp=2u
XWG_P VG1P VSS cap_cmim w=3.16u l=3.16u
XWG_N VG1N VSS cap_cmim w=3.16u l=3.16u
XWO_P XP VSS cap_cmim w=4.47u l=4.47u
XWO_N XN VSS cap_cmim w=4.47u l=4.47u
* the sweep's charge: out of VG1N (XP rises), into VG1P (XN falls)
IINJ VG1N VG1P PWL(0 0 50n {i})
* the sweep's DC paths and common-mode holds (header)
ESHP SHP VSS vol='v(VICM) + (v(XN) - v(XP))/2'
SDCP SHP VG1P DCON VSS dcpath
ESHN SHN VSS vol='v(VICM) + (v(XP) - v(XN))/2'
SDCN SHN VG1N DCON VSS dcpath
ESRV SRV VSS vol='min(max(v(IB) + (v(XP) + v(XN))/2 - v(VCM), v(VSS)), v(VDD))'
RSRV SRV CMC 100k
BGCP VSS VG1P I='10u*(v(VICM) - (v(VG1P) + v(VG1N))/2)'
BGCN VSS VG1N I='10u*(v(VICM) - (v(VG1P) + v(VG1N))/2)'
.ends clip_i1

* int2 in phase 1 (DP: Cs bottoms at VR8P / VR8N), sampling switches open
.subckt clip_i2 DCON VDD VSS VCM VICM VR8P VR8N IB XP XN HI LO i=0
XOTA VDD VSS VG2P VG2N XP XN CMC IB LO ota_i2
XCM VDD VSS XP XN CMC VCM IB LO HI LO LO HI cmfb_i2
XCSP TSP BSP cap_cmim w=25.8u l=25.8u
XCSN TSN BSN cap_cmim w=25.8u l=25.8u
XCFP VG2N XP cap_cmim w=18.25u l=18.25u
XCFN VG2P XN cap_cmim w=18.25u l=18.25u
XSX_P BSP VCM LO HI VDD VSS int2_tg wn=3u wp=6u m=6
XSX_N BSN VCM LO HI VDD VSS int2_tg wn=3u wp=6u m=6
XST_P TSP VICM LO VSS int2_ns wn=6u
XST_N TSN VICM LO VSS int2_ns wn=6u
XDP_P BSP VR8P HI LO VDD VSS int2_tg wn=3u wp=6u m=12
XDP_N BSN VR8N HI LO VDD VSS int2_tg wn=3u wp=6u m=12
XDN_P BSP VR8N LO HI VDD VSS int2_tg wn=3u wp=6u m=12
XDN_N BSN VR8P LO HI VDD VSS int2_tg wn=3u wp=6u m=12
XIT_P TSP VG2N HI VSS int2_ns wn=6u
XIT_N TSN VG2P HI VSS int2_ns wn=6u
XRST_GP VG2P VICM LO VSS int2_ns wn=1u
XRST_GN VG2N VICM LO VSS int2_ns wn=1u
XRST_P XP VCM LO HI VDD VSS int2_tg wn=1u wp=2u
XRST_N XN VCM LO HI VDD VSS int2_tg wn=1u wp=2u
XWG_P VG2P VSS cap_cmim w=2.58u l=2.58u
XWG_N VG2N VSS cap_cmim w=2.58u l=2.58u
XWO_P XP VSS cap_cmim w=3.65u l=3.65u
XWO_N XN VSS cap_cmim w=3.65u l=3.65u
XCMP_P XP VSS cap_cmim w=3.65u l=3.65u
XCMP_N XN VSS cap_cmim w=3.65u l=3.65u
IINJ VG2N VG2P PWL(0 0 50n {i})
* the sweep's DC paths and common-mode holds (header)
ESHP SHP VSS vol='v(VICM) + (v(XN) - v(XP))/2'
SDCP SHP VG2P DCON VSS dcpath
ESHN SHN VSS vol='v(VICM) + (v(XP) - v(XN))/2'
SDCN SHN VG2N DCON VSS dcpath
ESRV SRV VSS vol='min(max(v(IB) + (v(XP) + v(XN))/2 - v(VCM), v(VSS)), v(VDD))'
RSRV SRV CMC 100k
BGCP VSS VG2P I='10u*(v(VICM) - (v(VG2P) + v(VG2N))/2)'
BGCN VSS VG2N I='10u*(v(VICM) - (v(VG2P) + v(VG2N))/2)'
.ends clip_i2

VDDS vdd 0 {vdd}
* the DC paths close for the operating point and open as the sweep starts
VDCON dcon 0 PWL(0 1 1n 0)
.model dcpath sw vt=0.5 vh=0 ron=1k roff=1e15
VCMS vcm 0 {vcm}
VICMS vicm 0 {vicm}
VRP vrefp 0 {vcm + vref/2}
VRN vrefn 0 {vcm - vref/2}
VR8P vr8p 0 {vcm + vref/16}
VR8N vr8n 0 {vcm - vref/16}
VHI hi 0 {vdd}
VLO lo 0 0
IB1P ib1p 0 {ib1}
IB1N ib1n 0 {ib1}
IB2P ib2p 0 {ib2}
IB2N ib2n 0 {ib2}
XI1P dcon vdd 0 vcm vicm vrefp vrefn ib1p x1pp x1pn hi lo clip_i1 i={cf1*xend/tsw}
XI1N dcon vdd 0 vcm vicm vrefp vrefn ib1n x1np x1nn hi lo clip_i1 i={-cf1*xend/tsw}
XI2P dcon vdd 0 vcm vicm vr8p vr8n ib2p x2pp x2pn hi lo clip_i2 i={cf2*xend/tsw}
XI2N dcon vdd 0 vcm vicm vr8p vr8n ib2n x2np x2nn hi lo clip_i2 i={-cf2*xend/tsw}
.save v(x1pp) v(x1pn) v(x1np) v(x1nn) v(x2pp) v(x2pn) v(x2np) v(x2nn)

.control
set num_threads=1
* 1.5 tsw (header)
tran 100n 150u
* each copy's outward level per side, x = Vod/2 (positive in both copies), and g
let x1p = (v(x1pp) - v(x1pn))/2
let x1n = -(v(x1np) - v(x1nn))/2
let x2p = (v(x2pp) - v(x2pn))/2
let x2n = -(v(x2np) - v(x2nn))/2
foreach c 1p 1n 2p 2n
  let g = deriv(x$c)
  meas tran t0_$c when x$c=25m rise=1
  meas tran g0_$c find g at=t0_$c
  let gr = g/g0_$c
  meas tran te_$c when gr=0.5 fall=1 from=t0_$c
  meas tran e_$c find x$c at=te_$c
end
foreach i 1 2
  let ep = 1000*e_{$i}p
  let en = 1000*e_{$i}n
  let lv = min(ep, en)
  echo "i{$i}_clip_mv = $&lv"
  echo "i{$i}_clip_pos_mv = $&ep"
  echo "i{$i}_clip_neg_mv = $&en"
end
.endc
.end
