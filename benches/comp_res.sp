comp_res: StrongARM comparator resolves +-1 mV at VCM within a few ns
* CLK as clkgen's Q2 (T = 390.625 ns, high about 190 ns) from a 200 ohm source with 0.5 ns edges;
* EN rises before the first evaluation and falls at 1.1 us (after a Q = 1 decision), before a
* fourth CLK rise: Q must go to 0 and QB to 1 and stay, with no supply current but leakage. Inputs VCM +- 0.5 mV (1 mV differential), sign alternating
* each cycle so every decision flips the latch, from 1 kohm (an integrator output). Outputs loaded
* by 10 fF each (clkgen's D inputs and wire). t_res: CLK's 50 % rise to the output's 50 % crossing.
.param tper=390.625n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clks 0 PULSE(0 {vdd} 100n 0.5n 0.5n 190n {tper})
Rclk clks clk 200
Ven ens 0 PWL(0 0 50n 0 51n {vdd} 1.1u {vdd} 1.101u 0)
Ren ens en 200
Vcm cm 0 {vdd/2}
Vp inps cm PULSE(0.5m -0.5m 300n 1n 1n {tper-1n} {2*tper})
Vn inns cm PULSE(-0.5m 0.5m 300n 1n 1n {tper-1n} {2*tper})
Rp inps inp 1k
Rn inns inn 1k
Xdut vdd vss inp inn clk en q qb comp
XCq q vss cap_cmim w=2.6u l=2.6u
XCqb qb vss cap_cmim w=2.6u l=2.6u
.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qb) v(en) i(vdd)
tran 0.2n 1.35u
let hf = 0.5*vecmax(v(vdd))
let t0 = 1
let t1 = -1
meas tran t0 when v(clk)=$&hf rise=1
meas tran t1 when v(q)=$&hf rise=1
let tp = (t1-t0)*1e9
echo "t_res_pos_ns = $&tp"
let t0 = 1
let t1 = -1
meas tran t0 when v(clk)=$&hf rise=2
meas tran t1 when v(qb)=$&hf rise=1 td=200n
let tn = (t1-t0)*1e9
echo "t_res_neg_ns = $&tn"
let q3 = -1
let qb3 = 2
meas tran q3 find v(q) at=1060n
meas tran qb3 find v(qb) at=1060n
let ok = (q3 gt hf) * (qb3 lt hf)
echo "third_decision_ok = $&ok"
let qx = 2
let qbx = -1
meas tran qx max v(q) from=1.12u to=1.35u
meas tran qbx min v(qb) from=1.12u to=1.35u
let ok = (qx lt 0.1*hf) * (qbx gt 1.9*hf)
echo "en_low_ok = $&ok"
let ix = 1
meas tran ix avg i(vdd) from=1.12u to=1.35u
let iu = abs(ix)*1e6
echo "idd_en_low_ua = $&iu"
let iq = 1
meas tran iq avg i(vdd) from=100n to=881.25n
let iu = -iq*1e6
echo "idd_ua = $&iu"
.endc
.end
