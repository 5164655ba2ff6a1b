* comp: StrongARM latch with a NAND SR latch, the modulator's one-bit quantiser.
* CLK (clkgen's Q2) high evaluates, low precharges; the decision is held by the SR latch through
* the precharge. Q = 1 when V(INP) > V(INN). Inputs at VCM = VDD/2 with up to +-0.3 V per side.
* EN low: the evaluate clock CKE is held low (tail off, every internal node precharged to VDD, so
* no path from VDD to VSS) and the latch's QB gate forces QB = 1, Q = 0.
* Offset: input pair 5 x 0.3 um (1.5 um2: kit delvto 3.9 mV.um, pair sigma 4.5 mV); the latch
* devices are longer than minimum so their share, divided by the pair's gain, stays below it.
.subckt comp VDD VSS INP INN CLK EN Q QB

* evaluate clock: CKE = CLK and EN (drives the tail and four precharge gates, about 12 fF)
XNck ckn CLK EN VDD VSS sg13g2_nand2_1
XIck cke ckn VDD VSS sg13g2_inv_2

* tail: 2 um, triode when on; sets the evaluation current (several hundred uA peak, no static)
XM0 tail cke VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: 5 x 0.3 um for offset (see above)
XM1 x1 INP tail VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 x2 INN tail VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* cross-coupled NMOS: 2 x 0.2 um (regeneration gm; 0.4 um2 for matching)
XM3 on op x1 VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 op on x2 VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled PMOS: 1.5 x 0.2 um, restores the winning side to VDD
XM5 on op VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM6 op on VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* precharge: outputs and the pair's drains to VDD while CKE is low (0.5 um: 190 ns to do it)
XM7 on cke VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 op cke VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 x1 cke VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 x2 cke VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* isolation: each StrongARM output drives one inverter input (two buffers in series), so its
* load does not depend on the SR latch's state (driven directly, the NAND whose other input is high
* loads its side with an inverted channel and the other side without: a hysteresis of more than
* 1 mV towards the previous decision).
XIop0 opb op VDD VSS sg13g2_inv_1
XIon0 onb on VDD VSS sg13g2_inv_1
XIop1 ops opb VDD VSS sg13g2_inv_1
XIon1 ons onb VDD VSS sg13g2_inv_1
* NAND SR latch: ONS low sets Q, OPS low sets QB; both high (precharge) holds.
* EN low forces QB = 1 and so Q = 0.
XNq Q ons QB VDD VSS sg13g2_nand2_1
XNqb QB ops Q EN VDD VSS sg13g2_nand3_1
.ends comp
