bias_start: bias start-up from zero current, on an EN step and on a slow VDD ramp
* Copy S: VDD on, EN steps at 0.5 us (1 ns edge, 1 kOhm driver). Copy R: VDD ramps from 0 over
* 20 us from 0.5 us with EN tied to it (power-on). Each IB output drives a PMOS diode as an OTA's IB
* input (2 x 8u/2u) plus 160 um2 of PMOS gate (the OTA's tail and mirror gates).
* t_settle: from EN's rise (or the ramp's start) to the last time any output current is outside
* +-5 % of its final value.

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
meas tran fv avg v(vicms) from=29u to=30u
meas tran fb avg i(vmb) from=29u to=30u

let es = max(max(abs(i(vms1)-fs1)-0.05*abs(fs1), abs(i(vms2)-fs2)-0.05*abs(fs2)), abs(i(vms3)-fs3)-0.05*abs(fs3))
let er = max(max(abs(i(vmr1)-fr1)-0.05*abs(fr1), abs(i(vmr2)-fr2)-0.05*abs(fr2)), abs(i(vmr3)-fr3)-0.05*abs(fr3))
meas tran tls when es=0 fall=last
meas tran tlr when er=0 fall=last
let t_settle_us = (tls - 0.5u)*1e6
let t_settle_ramp_us = (tlr - 0.5u)*1e6
let iout_ua = fs1*1e6
let ibias_ua = fb*1e6
let ramp_ratio = fr1/fs1
echo "t_settle_us = $&t_settle_us"
echo "t_settle_ramp_us = $&t_settle_ramp_us"
echo "t_ramp_us = 20"
echo "iout_ua = $&iout_ua"
echo "ibias_ua = $&ibias_ua"
echo "vicm_v = $&fv"
echo "ramp_ratio = $&ramp_ratio"
.endc
.end
