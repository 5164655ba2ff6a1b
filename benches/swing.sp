swing: each OTA's output range at 1.08 V, slow and cold, inputs at VICM
* For each OTA (ota_g2, ota_i1, ota_i2) alone, inputs at VICM = 0.3 V, IB pulled with 10 uA: a DC
* servo holds the differential output at 2x per side (x from 0 outward in 5 mV steps, both signs) and
* the output common mode at VCM; at each level a small-signal AC run at 10 Hz gives the incremental
* open-loop differential gain |d(Vod)/d(Vid)|.
* Servos (bench instruments, open above 1 Hz): Vid = 10 (2x - Vod) within +-0.5 V, reaching the inputs
* through 1e12 H (the AC drive comes through 1 F); CMC = V(IB) + 10 (Vocm - VCM) within the rails,
* through 1e12 H: the level that the switched-capacitor CMFB settles to.
* Range: the levels x at which the gain first falls 6.02 dB below its value at x = 0, each sign,
* linear in dB between steps; the range is the smaller of the two (0.45 V if the gain holds that far).
* Prints, per OTA (g2, i1, i2): *_a0_db (gain at the common mode), *_range_mv, *_margin_mv = range
* minus the stage's largest swing per side (g2 0.30 V, i1 0.08 V, i2 0.27 V), *_edge_gain_db = the
* lesser gain at +-swing; for g2 also g2_gain_027_db, the lesser gain at +0.27 and -0.27 V per side
* (Vod = +-0.54 V, the level of ota_g2's 72 dB budget).
.param vcm={vdd/2} vicm=0.3 xt=0

VDDS vdd 0 {vdd}
VCMS vcm 0 {vcm}
VICMS vicm 0 {vicm}
VT vt 0 dc 0

* ota_g2, largest swing 0.3 V per side
IB_g2 ib_g2 0 10u
VPD_g2 pd_g2 0 0
Xg2 vdd 0 inp_g2 inn_g2 outp_g2 outn_g2 cmc_g2 ib_g2 pd_g2 0 ota_g2
ESV_g2 sv_g2 0 vol='min(max(10*(v(vt) - (v(outp_g2) - v(outn_g2))), -0.5), 0.5)'
EIP_g2 ip_g2 0 vol='v(vicm) + v(sv_g2)/2'
EIN_g2 in_g2 0 vol='v(vicm) - v(sv_g2)/2'
LIP_g2 ip_g2 inp_g2 1e12
LIN_g2 in_g2 inn_g2 1e12
CIP_g2 inp_g2 acp_g2 1
CIN_g2 inn_g2 acn_g2 1
VACP_g2 acp_g2 0 dc {vicm} ac 0.5
VACN_g2 acn_g2 0 dc {vicm} ac 0.5 180
ECM_g2 cs_g2 0 vol='min(max(v(ib_g2) + 10*((v(outp_g2) + v(outn_g2))/2 - v(vcm)), 0), v(vdd))'
LCM_g2 cs_g2 cmc_g2 1e12

* ota_i1, largest swing 0.08 V per side
IB_i1 ib_i1 0 10u
VPD_i1 pd_i1 0 0
Xi1 vdd 0 inp_i1 inn_i1 outp_i1 outn_i1 cmc_i1 ib_i1 pd_i1 ota_i1
ESV_i1 sv_i1 0 vol='min(max(10*(v(vt) - (v(outp_i1) - v(outn_i1))), -0.5), 0.5)'
EIP_i1 ip_i1 0 vol='v(vicm) + v(sv_i1)/2'
EIN_i1 in_i1 0 vol='v(vicm) - v(sv_i1)/2'
LIP_i1 ip_i1 inp_i1 1e12
LIN_i1 in_i1 inn_i1 1e12
CIP_i1 inp_i1 acp_i1 1
CIN_i1 inn_i1 acn_i1 1
VACP_i1 acp_i1 0 dc {vicm} ac 0.5
VACN_i1 acn_i1 0 dc {vicm} ac 0.5 180
ECM_i1 cs_i1 0 vol='min(max(v(ib_i1) + 10*((v(outp_i1) + v(outn_i1))/2 - v(vcm)), 0), v(vdd))'
LCM_i1 cs_i1 cmc_i1 1e12

* ota_i2, largest swing 0.27 V per side
IB_i2 ib_i2 0 10u
VPD_i2 pd_i2 0 0
Xi2 vdd 0 inp_i2 inn_i2 outp_i2 outn_i2 cmc_i2 ib_i2 pd_i2 ota_i2
ESV_i2 sv_i2 0 vol='min(max(10*(v(vt) - (v(outp_i2) - v(outn_i2))), -0.5), 0.5)'
EIP_i2 ip_i2 0 vol='v(vicm) + v(sv_i2)/2'
EIN_i2 in_i2 0 vol='v(vicm) - v(sv_i2)/2'
LIP_i2 ip_i2 inp_i2 1e12
LIN_i2 in_i2 inn_i2 1e12
CIP_i2 inp_i2 acp_i2 1
CIN_i2 inn_i2 acn_i2 1
VACP_i2 acp_i2 0 dc {vicm} ac 0.5
VACN_i2 acn_i2 0 dc {vicm} ac 0.5 180
ECM_i2 cs_i2 0 vol='min(max(v(ib_i2) + 10*((v(outp_i2) + v(outn_i2))/2 - v(vcm)), 0), v(vdd))'
LCM_i2 cs_i2 cmc_i2 1e12

.control
set num_threads=1
* every scalar is carried in a variable: each op and ac run opens a new plot
set a0_g2 = 0
set a0_i1 = 0
set a0_i2 = 0
set fd_g2 = 0
set edge_g2_p = 0.45
set eg_g2_p = -999
set g27_g2_p = -999
set pg_g2 = 0
set px_g2 = 0
set fd_i1 = 0
set edge_i1_p = 0.45
set eg_i1_p = -999
set pg_i1 = 0
set px_i1 = 0
set fd_i2 = 0
set edge_i2_p = 0.45
set eg_i2_p = -999
set pg_i2 = 0
set px_i2 = 0
foreach xv 0.000 0.005 0.010 0.015 0.020 0.025 0.030 0.035 0.040 0.045 0.050 0.055 0.060 0.065 0.070 0.075 0.080 0.085 0.090 0.095 0.100 0.105 0.110 0.115 0.120 0.125 0.130 0.135 0.140 0.145 0.150 0.155 0.160 0.165 0.170 0.175 0.180 0.185 0.190 0.195 0.200 0.205 0.210 0.215 0.220 0.225 0.230 0.235 0.240 0.245 0.250 0.255 0.260 0.265 0.270 0.275 0.280 0.285 0.290 0.295 0.300 0.305 0.310 0.315 0.320 0.325 0.330 0.335 0.340 0.345 0.350 0.355 0.360 0.365 0.370 0.375 0.380 0.385 0.390 0.395 0.400 0.405 0.410 0.415 0.420 0.425 0.430 0.435 0.440 0.445 0.450
  let vt2 = 2*$xv
  alter vt dc = $&vt2
  op
  let bad = abs(v(outp_g2) - v(outn_g2) - 2*$xv) gt 2m
  set bad_g2 = $&bad
  let bad = abs(v(outp_i1) - v(outn_i1) - 2*$xv) gt 2m
  set bad_i1 = $&bad
  let bad = abs(v(outp_i2) - v(outn_i2) - 2*$xv) gt 2m
  set bad_i2 = $&bad
  ac lin 1 10 10
  let g = db(mag((v(outp_g2) - v(outn_g2))/(v(inp_g2) - v(inn_g2))))
  let g = g*(1 - $bad_g2) - 100*$bad_g2
  set g_g2 = $&g
  let first = abs($xv) lt 1m
  if first
    set a0_g2 = $g_g2
  else
    let th = $a0_g2 - 20*log10(2)
    let cross = ($fd_g2 eq 0) and ($g_g2 lt th)
    if cross
      let ex = abs($px_g2 + ($xv - $px_g2)*($pg_g2 - th)/($pg_g2 - $g_g2))
      set edge_g2_p = $&ex
      set fd_g2 = 1
    end
  end
  let atsw = abs(abs($xv) - 0.3) lt 1m
  if atsw
    set eg_g2_p = $g_g2
  end
  let at27 = abs(abs($xv) - 0.27) lt 1m
  if at27
    set g27_g2_p = $g_g2
  end
  set pg_g2 = $g_g2
  set px_g2 = $xv
  let g = db(mag((v(outp_i1) - v(outn_i1))/(v(inp_i1) - v(inn_i1))))
  let g = g*(1 - $bad_i1) - 100*$bad_i1
  set g_i1 = $&g
  let first = abs($xv) lt 1m
  if first
    set a0_i1 = $g_i1
  else
    let th = $a0_i1 - 20*log10(2)
    let cross = ($fd_i1 eq 0) and ($g_i1 lt th)
    if cross
      let ex = abs($px_i1 + ($xv - $px_i1)*($pg_i1 - th)/($pg_i1 - $g_i1))
      set edge_i1_p = $&ex
      set fd_i1 = 1
    end
  end
  let atsw = abs(abs($xv) - 0.08) lt 1m
  if atsw
    set eg_i1_p = $g_i1
  end
  set pg_i1 = $g_i1
  set px_i1 = $xv
  let g = db(mag((v(outp_i2) - v(outn_i2))/(v(inp_i2) - v(inn_i2))))
  let g = g*(1 - $bad_i2) - 100*$bad_i2
  set g_i2 = $&g
  let first = abs($xv) lt 1m
  if first
    set a0_i2 = $g_i2
  else
    let th = $a0_i2 - 20*log10(2)
    let cross = ($fd_i2 eq 0) and ($g_i2 lt th)
    if cross
      let ex = abs($px_i2 + ($xv - $px_i2)*($pg_i2 - th)/($pg_i2 - $g_i2))
      set edge_i2_p = $&ex
      set fd_i2 = 1
    end
  end
  let atsw = abs(abs($xv) - 0.27) lt 1m
  if atsw
    set eg_i2_p = $g_i2
  end
  set pg_i2 = $g_i2
  set px_i2 = $xv
  let done = ($fd_g2 eq 1) and ($fd_i1 eq 1) and ($fd_i2 eq 1) and (abs($xv) gt 0.305)
  if done
    break
  end
end
set fd_g2 = 0
set edge_g2_n = 0.45
set eg_g2_n = -999
set g27_g2_n = -999
set pg_g2 = 0
set px_g2 = 0
set fd_i1 = 0
set edge_i1_n = 0.45
set eg_i1_n = -999
set pg_i1 = 0
set px_i1 = 0
set fd_i2 = 0
set edge_i2_n = 0.45
set eg_i2_n = -999
set pg_i2 = 0
set px_i2 = 0
foreach xv 0.000 -0.005 -0.010 -0.015 -0.020 -0.025 -0.030 -0.035 -0.040 -0.045 -0.050 -0.055 -0.060 -0.065 -0.070 -0.075 -0.080 -0.085 -0.090 -0.095 -0.100 -0.105 -0.110 -0.115 -0.120 -0.125 -0.130 -0.135 -0.140 -0.145 -0.150 -0.155 -0.160 -0.165 -0.170 -0.175 -0.180 -0.185 -0.190 -0.195 -0.200 -0.205 -0.210 -0.215 -0.220 -0.225 -0.230 -0.235 -0.240 -0.245 -0.250 -0.255 -0.260 -0.265 -0.270 -0.275 -0.280 -0.285 -0.290 -0.295 -0.300 -0.305 -0.310 -0.315 -0.320 -0.325 -0.330 -0.335 -0.340 -0.345 -0.350 -0.355 -0.360 -0.365 -0.370 -0.375 -0.380 -0.385 -0.390 -0.395 -0.400 -0.405 -0.410 -0.415 -0.420 -0.425 -0.430 -0.435 -0.440 -0.445 -0.450
  let vt2 = 2*$xv
  alter vt dc = $&vt2
  op
  let bad = abs(v(outp_g2) - v(outn_g2) - 2*$xv) gt 2m
  set bad_g2 = $&bad
  let bad = abs(v(outp_i1) - v(outn_i1) - 2*$xv) gt 2m
  set bad_i1 = $&bad
  let bad = abs(v(outp_i2) - v(outn_i2) - 2*$xv) gt 2m
  set bad_i2 = $&bad
  ac lin 1 10 10
  let g = db(mag((v(outp_g2) - v(outn_g2))/(v(inp_g2) - v(inn_g2))))
  let g = g*(1 - $bad_g2) - 100*$bad_g2
  set g_g2 = $&g
  let first = abs($xv) lt 1m
  if first
    set a0_g2 = $g_g2
  else
    let th = $a0_g2 - 20*log10(2)
    let cross = ($fd_g2 eq 0) and ($g_g2 lt th)
    if cross
      let ex = abs($px_g2 + ($xv - $px_g2)*($pg_g2 - th)/($pg_g2 - $g_g2))
      set edge_g2_n = $&ex
      set fd_g2 = 1
    end
  end
  let atsw = abs(abs($xv) - 0.3) lt 1m
  if atsw
    set eg_g2_n = $g_g2
  end
  let at27 = abs(abs($xv) - 0.27) lt 1m
  if at27
    set g27_g2_n = $g_g2
  end
  set pg_g2 = $g_g2
  set px_g2 = $xv
  let g = db(mag((v(outp_i1) - v(outn_i1))/(v(inp_i1) - v(inn_i1))))
  let g = g*(1 - $bad_i1) - 100*$bad_i1
  set g_i1 = $&g
  let first = abs($xv) lt 1m
  if first
    set a0_i1 = $g_i1
  else
    let th = $a0_i1 - 20*log10(2)
    let cross = ($fd_i1 eq 0) and ($g_i1 lt th)
    if cross
      let ex = abs($px_i1 + ($xv - $px_i1)*($pg_i1 - th)/($pg_i1 - $g_i1))
      set edge_i1_n = $&ex
      set fd_i1 = 1
    end
  end
  let atsw = abs(abs($xv) - 0.08) lt 1m
  if atsw
    set eg_i1_n = $g_i1
  end
  set pg_i1 = $g_i1
  set px_i1 = $xv
  let g = db(mag((v(outp_i2) - v(outn_i2))/(v(inp_i2) - v(inn_i2))))
  let g = g*(1 - $bad_i2) - 100*$bad_i2
  set g_i2 = $&g
  let first = abs($xv) lt 1m
  if first
    set a0_i2 = $g_i2
  else
    let th = $a0_i2 - 20*log10(2)
    let cross = ($fd_i2 eq 0) and ($g_i2 lt th)
    if cross
      let ex = abs($px_i2 + ($xv - $px_i2)*($pg_i2 - th)/($pg_i2 - $g_i2))
      set edge_i2_n = $&ex
      set fd_i2 = 1
    end
  end
  let atsw = abs(abs($xv) - 0.27) lt 1m
  if atsw
    set eg_i2_n = $g_i2
  end
  set pg_i2 = $g_i2
  set px_i2 = $xv
  let done = ($fd_g2 eq 1) and ($fd_i1 eq 1) and ($fd_i2 eq 1) and (abs($xv) gt 0.305)
  if done
    break
  end
end
let rng = 1000*min($edge_g2_p, $edge_g2_n)
let mrg = rng - 300
let egd = min($eg_g2_p, $eg_g2_n)
let rp = 1000*$edge_g2_p
let rn = 1000*$edge_g2_n
echo "g2_a0_db = $a0_g2"
echo "g2_range_mv = $&rng"
echo "g2_margin_mv = $&mrg"
echo "g2_edge_gain_db = $&egd"
echo "g2_range_pos_mv = $&rp"
echo "g2_range_neg_mv = $&rn"
let g27 = min($g27_g2_p, $g27_g2_n)
echo "g2_gain_027_db = $&g27"
echo "g2_gain_027_pos_db = $g27_g2_p"
echo "g2_gain_027_neg_db = $g27_g2_n"
let rng = 1000*min($edge_i1_p, $edge_i1_n)
let mrg = rng - 80
let egd = min($eg_i1_p, $eg_i1_n)
let rp = 1000*$edge_i1_p
let rn = 1000*$edge_i1_n
echo "i1_a0_db = $a0_i1"
echo "i1_range_mv = $&rng"
echo "i1_margin_mv = $&mrg"
echo "i1_edge_gain_db = $&egd"
echo "i1_range_pos_mv = $&rp"
echo "i1_range_neg_mv = $&rn"
let rng = 1000*min($edge_i2_p, $edge_i2_n)
let mrg = rng - 270
let egd = min($eg_i2_p, $eg_i2_n)
let rp = 1000*$edge_i2_p
let rn = 1000*$edge_i2_n
echo "i2_a0_db = $a0_i2"
echo "i2_range_mv = $&rng"
echo "i2_margin_mv = $&mrg"
echo "i2_edge_gain_db = $&egd"
echo "i2_range_pos_mv = $&rp"
echo "i2_range_neg_mv = $&rn"
.endc
.end
