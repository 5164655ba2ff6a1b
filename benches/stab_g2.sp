stab_g2: ota_g2 and cmfb_g2 loop gains in the gain stage's phase-2 and phase-1 networks
* Two copies of the stage: suffix 2 is the amplify phase (P2 high; per side Cf 6 pF from the virtual
* ground to the opposite output, the storing capacitor 6 pF to VCM, int1's Cs1 2 pF on each output),
* suffix 1 is phase 1 (P1 high, same beta, no Cs1). gain2's capacitors are 6 pF, four 1.5 pF units
* each; here each is one instance of four 31.6 um square units (m=4). The networks hold no switch
* devices yet (design review N5 asks for them; they come with gain2's new switches).
* A third copy, suffix 3, is the OTA alone as in benches/swing.sp (inputs at VICM, differential output
* held by a DC servo, output common mode at VCM): its small-signal gain at 1 kHz with the outputs at
* +0.27 and -0.27 V per side (Vod = +-0.54 V) gives a0_027_db, the lesser of the two; a0_db is the
* gain at the common mode in the amplify network. Copy 3 takes IBI2 from the bias block.
* Each loop is cut by Tian's double injection:
* a 0 V series source and a 0 A shunt source at the OTA inputs (differential) and at CMC (common
* mode), so the cut keeps every DC path and both sides' loading.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i(probe)/(1 - i(probe)).

VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
VPD PDS 0 0
RPD PDS PD 1k
VVCM VCMS 0 {vdd/2}
RVCM VCMS VCM 100
* static phase lines for the two copies (1 kOhm driver impedance)
VHI HIS 0 {vdd}
RHI HIS HI 1k
VLO LOS 0 0
RLO LOS LO 1k

* bias block: IBG2 feeds the phase-2 copy, IBI1 the phase-1 copy, IBI2 the open-loop copy 3
XB VDD 0 EN IBG2 IBI1 IBI2 VICM bias

* ---- phase 2 (amplify) ----
* OTA supply through a 0 V meter: iota_ua is one ota_g2 with its 10 uA IB
VMA2 VDD VDA2 0
XA2 VDA2 0 XP2 XN2 OP2 ON2 CX2 IBG2 PD ota_g2
XC2 VDD 0 OP2 ON2 CY2 VCM IBG2 PD LO HI HI LO cmfb_g2
VIP2 XP2 YP2 dc 0 ac 0
IIP2 0 XP2 dc 0 ac 0
VIN2 XN2 YN2 dc 0 ac 0
IIN2 0 XN2 dc 0 ac 0
VIC2 CX2 CY2 dc 0 ac 0
IIC2 0 CX2 dc 0 ac 0
* Cf 6 pF (4 x 1.5 pF, 31.6 um square units), storing capacitor 6 pF to VCM
XF2P YP2 ON2 cap_cmim w=31.6u l=31.6u m=4
XF2N YN2 OP2 cap_cmim w=31.6u l=31.6u m=4
XS2P YP2 VCM cap_cmim w=31.6u l=31.6u m=4
XS2N YN2 VCM cap_cmim w=31.6u l=31.6u m=4
* virtual-ground parasitics: reset and crossing switch junctions, top-plate wiring, 0.15 pF
XG2P YP2 0 cap_cmim w=10u l=10u
XG2N YN2 0 cap_cmim w=10u l=10u
* int1's Cs1, 2 pF (36.5 um square), top plate at VICM
XL2P OP2 VICM cap_cmim w=36.5u l=36.5u
XL2N ON2 VICM cap_cmim w=36.5u l=36.5u
* output wiring to int1 and the CMFB, 50 fF a side
XW2P OP2 0 cap_cmim w=5.8u l=5.8u
XW2N ON2 0 cap_cmim w=5.8u l=5.8u
* DC paths: virtual grounds to VICM (the reset level); CMC to the switched-capacitor CMFB's steady
* state, V(VBCM) + Vocm - V(VCM), through 1 MH inductors (open above 1 kHz, resonances under 100 Hz, below the sweep)
LD2P YP2 VICM 1e6
LD2N YN2 VICM 1e6
ES2 SV2 0 vol='V(IBG2) + (V(OP2)+V(ON2))/2 - V(VCM)'
LS2 SV2 CY2 1e6

* ---- phase 1 ----
XA1 VDD 0 XP1 XN1 OP1 ON1 CX1 IBI1 PD ota_g2
XC1 VDD 0 OP1 ON1 CY1 VCM IBI1 PD HI LO LO HI cmfb_g2
VIP1 XP1 YP1 dc 0 ac 0
IIP1 0 XP1 dc 0 ac 0
VIN1 XN1 YN1 dc 0 ac 0
IIN1 0 XN1 dc 0 ac 0
VIC1 CX1 CY1 dc 0 ac 0
IIC1 0 CX1 dc 0 ac 0
* storing capacitor in feedback, sampling capacitor from the input source (100 Ohm) at VCM
XF1P YP1 ON1 cap_cmim w=31.6u l=31.6u m=4
XF1N YN1 OP1 cap_cmim w=31.6u l=31.6u m=4
XS1P YP1 VCM cap_cmim w=31.6u l=31.6u m=4
XS1N YN1 VCM cap_cmim w=31.6u l=31.6u m=4
XG1P YP1 0 cap_cmim w=10u l=10u
XG1N YN1 0 cap_cmim w=10u l=10u
XW1P OP1 0 cap_cmim w=5.8u l=5.8u
XW1N ON1 0 cap_cmim w=5.8u l=5.8u
LD1P YP1 VICM 1e6
LD1N YN1 VICM 1e6
ES1 SV1 0 vol='V(IBI1) + (V(OP1)+V(ON1))/2 - V(VCM)'
LS1 SV1 CY1 1e6

* ---- copy 3: open loop, outputs held at +-0.27 V per side by a DC servo (as in benches/swing.sp) ----
* Servos (bench instruments, open above 1 Hz): Vid = 10 (Vt - Vod) within +-0.5 V through 1e12 H, the
* AC drive through 1 F; CMC = V(IB) + 10 (Vocm - VCM) within the rails through 1e12 H.
VT3 VTN3 0 dc 0
XA3 VDD 0 XP3 XN3 OP3 ON3 CX3 IBI2 PD ota_g2
ESV3 SV3 0 vol='min(max(10*(V(VTN3) - (V(OP3) - V(ON3))), -0.5), 0.5)'
EIP3 IP3 0 vol='V(VICM) + V(SV3)/2'
EIN3 IN3 0 vol='V(VICM) - V(SV3)/2'
LIP3 IP3 XP3 1e12
LIN3 IN3 XN3 1e12
CIP3 XP3 ACP3 1
CIN3 XN3 ACN3 1
VACP3 ACP3 0 dc 0 ac 0
VACN3 ACN3 0 dc 0 ac 0
ECM3 CS3 0 vol='min(max(V(IBI2) + 10*((V(OP3) + V(ON3))/2 - V(VCM)), 0), V(VDD))'
LCM3 CS3 CX3 1e12

.control
set num_threads=1
op
let vicm_v = v(vicm)
let vocm2 = (v(op2)+v(on2))/2
let vocm1 = (v(op1)+v(on1))/2
let ib_v = v(ibg2)
let iota_ua = vma2#branch*1e6
echo "vicm_v = $&vicm_v"
echo "vocm2_v = $&vocm2"
echo "vocm1_v = $&vocm1"
echo "vib_v = $&ib_v"
echo "iota_ua = $&iota_ua"
* run 1: series voltage injection, differential at the inputs and common mode at CMC
alter VIP2 acmag=0.5
alter VIN2 acmag=-0.5
alter VIC2 acmag=1
alter VIP1 acmag=0.5
alter VIN1 acmag=-0.5
alter VIC1 acmag=1
ac dec 40 1k 1g
* run 2: shunt current injection
alter VIP2 acmag=0
alter VIN2 acmag=0
alter VIC2 acmag=0
alter VIP1 acmag=0
alter VIN1 acmag=0
alter VIC1 acmag=0
alter IIP2 acmag=0.5
alter IIN2 acmag=-0.5
alter IIC2 acmag=1
alter IIP1 acmag=0.5
alter IIN1 acmag=-0.5
alter IIC1 acmag=1
ac dec 40 1k 1g
let tvd2 = -(ac1.v(yp2)-ac1.v(yn2))/(ac1.v(xp2)-ac1.v(xn2))
let id2 = ac2.i(vip2)-ac2.i(vin2)
let tid2 = id2/(1-id2)
let td2 = (tvd2*tid2-1)/(tvd2+tid2+2)
let tvc2 = -ac1.v(cy2)/ac1.v(cx2)
let tic2 = ac2.i(vic2)/(1-ac2.i(vic2))
let tc2 = (tvc2*tic2-1)/(tvc2+tic2+2)
let tvd1 = -(ac1.v(yp1)-ac1.v(yn1))/(ac1.v(xp1)-ac1.v(xn1))
let id1 = ac2.i(vip1)-ac2.i(vin1)
let tid1 = id1/(1-id1)
let td1 = (tvd1*tid1-1)/(tvd1+tid1+2)
let tvc1 = -ac1.v(cy1)/ac1.v(cx1)
let tic1 = ac2.i(vic1)/(1-ac2.i(vic1))
let tc1 = (tvc1*tic1-1)/(tvc1+tic1+2)
* OTA open-loop differential gain in the amplify network
let aota = (ac1.v(op2)-ac1.v(on2))/(ac1.v(xp2)-ac1.v(xn2))
let md2 = db(td2)
let pd2 = 180/pi*cph(td2)
let mc2 = db(tc2)
let pc2 = 180/pi*cph(tc2)
let md1 = db(td1)
let pd1 = 180/pi*cph(td1)
let mc1 = db(tc1)
let pc1 = 180/pi*cph(tc1)
let ma = db(aota)
meas ac fd2 when md2=0 fall=1
meas ac phd2 find pd2 at=fd2
meas ac fc2 when mc2=0 fall=1
meas ac phc2 find pc2 at=fc2
meas ac fd1 when md1=0 fall=1
meas ac phd1 find pd1 at=fd1
meas ac fc1 when mc1=0 fall=1
meas ac phc1 find pc1 at=fc1
meas ac a0 find ma at=1e3
meas ac fu when ma=0 fall=1
meas ac t0d find md2 at=1e3
meas ac t0c find mc2 at=1e3
let pm_ota_deg = 180 + phd2
let pm_cmfb_deg = 180 + phc2
let pm_ota_ph1_deg = 180 + phd1
let pm_cmfb_ph1_deg = 180 + phc1
let ugf_mhz = fu/1e6
let fc_ota_mhz = fd2/1e6
let fc_cmfb_mhz = fc2/1e6
let beta = 10^((t0d-a0)/20)
echo "pm_ota_deg = $&pm_ota_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
echo "pm_ota_ph1_deg = $&pm_ota_ph1_deg"
echo "pm_cmfb_ph1_deg = $&pm_cmfb_ph1_deg"
echo "a0_db = $&a0"
echo "ugf_mhz = $&ugf_mhz"
echo "fc_ota_mhz = $&fc_ota_mhz"
echo "fc_cmfb_mhz = $&fc_cmfb_mhz"
echo "t0_cmfb_db = $&t0c"
echo "beta = $&beta"
* copy 3: gain at +0.27 and -0.27 V per side (its AC drive is off in the two loop runs above)
alter VACP3 acmag=0.5
alter VACN3 acmag=-0.5
alter VT3 dc = 0.54
op
let okp = abs(v(op3) - v(on3) - 0.54) lt 2m
set okp_v = $&okp
ac lin 1 1k 1k
let g3p = db(mag((v(op3) - v(on3))/(v(xp3) - v(xn3))))*$okp_v - 100*(1 - $okp_v)
set g27p = $&g3p
alter VT3 dc = -0.54
op
let okn = abs(v(op3) - v(on3) + 0.54) lt 2m
set okn_v = $&okn
ac lin 1 1k 1k
let g3n = db(mag((v(op3) - v(on3))/(v(xp3) - v(xn3))))*$okn_v - 100*(1 - $okn_v)
set g27n = $&g3n
let a0_027_db = min($g27p, $g27n)
echo "a0_027_db = $&a0_027_db"
echo "a0_027_pos_db = $g27p"
echo "a0_027_neg_db = $g27n"
.endc
.end
