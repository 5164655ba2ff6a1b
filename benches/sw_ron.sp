sw_ron: on-resistance of the gain stage's switches at the signal and common-mode levels
* Each switch of cells/gain2.sp as drawn there (gate at VDD, complement at VSS), 10 mV across it,
* at node levels VCM - 0.3 V, VCM and VCM + 0.3 V (the bottom-plate and output switches) and at
* VICM (the top-plate NMOS). Prints each worst case in kohm; the architecture's budget is 1 kohm at
* VCM at ss_cold (a 4 ns time constant on 4 pF in the 40 ns R slot).
.include $ROOT/cells/gain2.sp
.csparam vsup={vdd}
VDDS vdd 0 {vdd}
VA a 0 0.6
VB b 0 0.61
VMS b1 0 0.61
VMF b2 0 0.61
VMT b3 0 0.31
VT at 0 0.3
* Signal switch (VIN to a bottom plate), 4u/8u.
XSIG a b1 vdd 0 vdd 0 gain2_tg wn=4u wp=8u
* Output, feedback and VCM switch, 8u/16u.
XFB a b2 vdd 0 vdd 0 gain2_tg wn=8u wp=16u
* Top-plate NMOS at VICM, 4u.
XTOP at b3 vdd 0 gain2_ns wn=4u
.control
* Each op opens a new plot, so results are carried in variables between runs.
let vcm = vsup/2
set vcmv = "$&vcm"
foreach k 1 2 3
  if $k eq 1
    let va = $vcmv - 0.3
  end
  if $k eq 2
    let va = $vcmv
  end
  if $k eq 3
    let va = $vcmv + 0.3
  end
  let vb = va + 0.01
  alter VA dc = $&va
  alter VMS dc = $&vb
  alter VMF dc = $&vb
  op
  let r1 = 0.01/abs(i(VMS))/1000
  let r2 = 0.01/abs(i(VMF))/1000
  set rs$k = "$&r1"
  set rf$k = "$&r2"
  let rt = 0.01/abs(i(VMT))/1000
  set rtop = "$&rt"
end
let s = vector(3)
let f = vector(3)
let s[0] = $rs1
let s[1] = $rs2
let s[2] = $rs3
let f[0] = $rf1
let f[1] = $rf2
let f[2] = $rf3
let ron_sig_kohm = vecmax(s)
let ron_fb_kohm = vecmax(f)
echo "ron_sig_kohm = $&ron_sig_kohm"
echo "ron_fb_kohm = $&ron_fb_kohm"
echo "ron_sig_vcm_kohm = $rs2"
echo "ron_fb_vcm_kohm = $rf2"
echo "ron_top_kohm = $rtop"
.endc
.end
