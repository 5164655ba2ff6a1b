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
* Per OTA: its name and largest swing per side (V). Each op and ac run opens a new plot, so what a
* sweep carries from level to level is kept in vectors of the const plot; every gain kept passes
* through $& (six digits) first, as when these were variables.
set otas = ( g2 i1 i2 )
set swing = ( 0.3 0.08 0.27 )
setplot const
let k = 0
let g27_p = -999
let g27_n = -999
foreach o $otas
  let a0_$o = 0
  let bad_$o = 0
  let fd_$o = 0
  let pg_$o = 0
  let px_$o = 0
  foreach sg p n
    let edge_{$o}_$sg = 0.45
    let eg_{$o}_$sg = -999
  end
end
* two sweeps, x = 0.000 outward in 5 mV steps to +-0.450 V per side (p: positive, n: negative)
foreach sg p n
  strcmp neg $sg n
  foreach o $otas
    let fd_$o = 0
    let pg_$o = 0
    let px_$o = 0
  end
  let k = 0
  while k le 90
    * x as the text of three decimals the level list always had (ngspice reads 0.3 and 0.300 as
    * numbers an ulp apart)
    let m = 1000 + 5*k
    strslice d "$&m" 1 3
    set xv = 0.$d
    if (k gt 0) and ($neg eq 0)
      set xv = -0.$d
    end
    let vt2 = 2*$xv
    alter vt dc = $&vt2
    op
    * a level the servo did not reach counts as gain -100 dB
    foreach o $otas
      let bad_$o = abs(v(outp_$o) - v(outn_$o) - 2*$xv) gt 2m
    end
    ac lin 1 10 10
    let w = 1
    foreach o $otas
      let g = db(mag((v(outp_$o) - v(outn_$o))/(v(inp_$o) - v(inn_$o))))
      let g = g*(1 - bad_$o) - 100*bad_$o
      let gs = $&g
      if abs($xv) lt 1m
        let a0_$o = gs
      else
        * the range's edge: the first level 6.02 dB down, linear in dB from the level before
        let th = a0_$o - 20*log10(2)
        if (fd_$o eq 0) and (gs lt th)
          let ex = abs(px_$o + ($xv - px_$o)*(pg_$o - th)/(pg_$o - gs))
          let edge_{$o}_$sg = $&ex
          let fd_$o = 1
        end
      end
      if abs(abs($xv) - $swing[$&w]) lt 1m
        let eg_{$o}_$sg = gs
      end
      let pg_$o = gs
      let px_$o = $xv
      let w = w + 1
    end
    * ota_g2 at +-0.27 V per side, the level of its 72 dB budget
    if abs(abs($xv) - 0.27) lt 1m
      let g27_$sg = pg_g2
    end
    let done = abs($xv) gt 0.305
    foreach o $otas
      let done = done and (fd_$o eq 1)
    end
    if done
      break
    end
    let k = k + 1
  end
end
* per OTA: range (the lesser edge), margin against its largest swing, the lesser gain at +-swing
let w = 1
foreach o $otas
  let a0 = a0_$o
  let rng = 1000*min(edge_{$o}_p, edge_{$o}_n)
  let mrg = rng - 1000*$swing[$&w]
  let egd = min(eg_{$o}_p, eg_{$o}_n)
  let rp = 1000*edge_{$o}_p
  let rn = 1000*edge_{$o}_n
  echo "{$o}_a0_db = $&a0"
  echo "{$o}_range_mv = $&rng"
  echo "{$o}_margin_mv = $&mrg"
  echo "{$o}_edge_gain_db = $&egd"
  echo "{$o}_range_pos_mv = $&rp"
  echo "{$o}_range_neg_mv = $&rn"
  let w = w + 1
end
let g27 = min(g27_p, g27_n)
echo "g2_gain_027_db = $&g27"
echo "g2_gain_027_pos_db = $&g27_p"
echo "g2_gain_027_neg_db = $&g27_n"
.endc
.end
