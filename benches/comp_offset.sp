comp_offset: comparator input offset and hysteresis from a slow differential ramp, up then down
* Evaluated every 20 ns (10 ns high, from a 200 ohm source, 0.2 ns edges; the decision does not
* depend on the period). The differential input ramps from -25 mV to +25 mV over 2 us, then back
* (0.5 mV between decisions), at VCM = VDD/2 through 1 kohm per side. The offset is the mean of the
* two switching levels (first Q rise going up, first Q fall going down); hysteresis their difference.
* Run with mismatch samples: offset_mv is one sample's offset. A missed switching point leaves its
* level at 1 V, so offset_mv reads hundreds of mV.
.param tc=20n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clks 0 PULSE(0 {vdd} 10n 0.2n 0.2n 9.6n {tc})
Rclk clks clk 200
Ven ens 0 {vdd}
Ren ens en 200
Vcm cm 0 {vdd/2}
Vr ramp 0 PWL(0 -25m 50n -25m 2.05u 25m 4.05u -25m)
Ep inps cm ramp 0 0.5
En inns cm ramp 0 -0.5
Rp inps inp 1k
Rn inns inn 1k
Xdut vdd vss inp inn clk en q qb comp
XCq q vss cap_cmim w=2.6u l=2.6u
XCqb qb vss cap_cmim w=2.6u l=2.6u
.control
set num_threads=1
save v(vdd) v(q) v(ramp)
tran 0.1n 4.05u
let hf = 0.5*vecmax(v(vdd))
let tu = 1
let tdn = 1
meas tran tu when v(q)=$&hf rise=1
meas tran tdn when v(q)=$&hf fall=1 td=2.05u
let vu = 1
let vdn = 1
meas tran vu find v(ramp) at=$&tu
meas tran vdn find v(ramp) at=$&tdn
let ofs = (vu+vdn)/2*1e3
let hys = (vu-vdn)*1e3
echo "offset_mv = $&ofs"
echo "hyst_mv = $&hys"
.endc
.end
