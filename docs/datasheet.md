# Argent-Delta: second-order delta-sigma modulator with an untrimmed gain-of-2 input stage

Preliminary datasheet. Hard macro for a microcontroller's precision sensor ADC, IHP SG13G2
(sg13_lv MOS, cap_cmim, rppd). Every figure names the run that made it and whether it comes from the
schematic, the extracted layout or the model; "pending" marks a row of the specification that is not
met yet or not built (signoff/pending holds the reasons). The decimation filter and a chopped first
integrator are not part of this macro.

## Description

A capacitor-mismatch-compensated switched-capacitor stage (gain2) multiplies the input by two. Its
two capacitor pairs swap the sampling and feedback roles on alternate cycles (A and B), so the
pairs' ratio error cancels to second order in the A/B average without trimming; the stage is also
chopped at the A/B rate (in cycle B the input and the stage output are taken crossed), which moves
its offset and 1/f noise to fs/2. The stage feeds a second-order, one-bit delta-sigma loop: a
bottom-plate first integrator of gain 1/16 that takes the stage output and the one-bit DAC on one
capacitor, a second integrator of gain 2 with an eighth-scale DAC, and a StrongARM comparator with an
SR latch. The noise transfer function is (1 - z^-1)^2, the signal transfer function z^-2. A
constant-gm bias with start-up, a non-overlapping clock generator and a wake-up sequencer (kit
standard cells) complete the macro.

- 2.56 MHz clock, OSR 128, 10 kHz signal band
- 1.2 V nominal supply (1.08-1.32 V), -40 to 85 C
- Full scale 0.6 V differential peak-to-peak at the input (+FS = +0.3 V differential), common mode
  VCM +- 0.1 V
- Bitstream output DOUT, and VALID once the loop has settled after enable
- Power-down by EN

## Pins (cells/adc_top.sp)

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| VINP, VINN | analog in | differential input |
| VCM | analog in | common mode, VDD/2, from a reference buffer |
| VREFP, VREFN | analog in | DAC references, VCM +- 0.3 V |
| VR8P, VR8N | analog in | eighth-scale references, VCM +- 0.0375 V |
| CLK | digital in | 2.56 MHz, 50 % duty; one bit per cycle |
| EN | digital in | high: active; low: power-down, every stage held in reset |
| DOUT | digital out | bitstream, +1 = high; valid at CLK's rise |
| VALID | digital out | high once the sequencer's count ends after EN rises |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency | | 2.56 | | MHz |
| input common mode | VCM - 0.1 | VCM | VCM + 0.1 | V |
| input source resistance (benches) | | 500 | | ohm a side |

The corners simulated are tt (1.2 V, 27 C), ss_cold (slow process, 1.08 V, -40 C, passives at their
worst case) and ff_hot (fast process, 1.32 V, 85 C, passives at their best case).

## Electrical characteristics

At +0.25 FS DC input unless noted. "tt / ss_cold / ff_hot" give the value at each corner.

| parameter | conditions | value | limit | source, run |
|---|---|---|---|---|
| DC error of the bitstream mean | triangular window over 256 cycles from VALID, nominal matching | 0.012 / 0.048 / 0.012 % FS | <= 1 % FS | schematic; adc_dc, CI's run of commit e27275c (2026-12-27) |
| wake-up time | EN rise to VALID rise, bias from zero | 6.733 us at every corner | <= 10 us | schematic; the same run |
| supply current, active | mean over the same 256 cycles | 758.8 / 458.8 / 1141.4 uA | <= 800 uA at tt | schematic; the same run |
| supply current, power-down | EN low, clock held | 2.97 uA at ff_hot | <= 5 uA at ff_hot | schematic; pd_current, 2026-12-25 (commit b8c940e) |
| stage gain error, A/B average, with mismatch | 8 fixed-seed samples a corner, +-0.9 FS chords | 0.057 / 0.014-0.020 / 0.063-0.064 % | <= 0.2 % (stretch 0.05 %) | schematic; gain_ab (gain2 alone at the clock contract and bias's band), 2026-12-27 |
| stage gain error, drawn and extracted gain2 | nominal matching | 0.0665 / 0.0670 / 0.0694 % | <= 0.2 % | extracted; gain_ab in the drawn core's configuration, 2026-12-27 (branch core-reset, the reset switches drawn as the netlist's wide fingers; 1.193 % at ss_cold before) |
| DC error at full scale | +0.9 FS and -0.9 FS DC, the same window, tt, nominal matching | 0.017 / 0.005 % FS | - (the DC row is at +0.25 FS) | schematic; make fullscale on e27275c, 2026-12-27 |
| recovery from overload | 1.2 FS from EN low to 16 us, then +0.25 FS; window from eight cycles after the step, tt | 0.097 % FS | - | schematic; the same make fullscale |
| input-referred noise, 20 Hz-10 kHz | 85 C; an estimate from .noise plus kT/C | 12.93 / 12.43 / 13.50 uV rms | <= 13 uV rms | schematic; noise, 2026-12-27: pending at ff_hot |
| SNDR | -6 dBFS tone, 65536-point coherent record, the corner's block parameters | 78.54 / 79.53 / 77.37 dB | >= 76 dB (stretch 80 dB at tt) | model; bench model, 2026-12-27 (bias's wider IBG2 copies) |
| SQNR of the ideal loop | -6 dBFS, OSR 128 | 84.9 dB | - | model; model_ideal, 2026-12-26 |
| SQNR slope against OSR | OSR 32-256 | 15.05 dB per octave | >= 15 | model; model_ideal, 2026-12-26 |
| OTA phase margins (amplify phase) | ota_g2 / cmfb_g2 | 74.4 / 69.9 deg worst | >= 60 / 55 | schematic; stab_g2 with IB at bias's band low end, 2026-12-27 (bias's wider IBG2 copies) |
| | ota_i1 / cmfb_i1 | 77.4 / 89.5 deg worst | >= 60 / 55 | schematic; stab_i1, 2026-12-25 |
| | ota_i2 / cmfb_i2 | 74.5 / 93.7 deg worst | >= 60 / 55 | schematic; stab_i2, 2026-12-24 |
| bias start-up | EN step, bias from zero | 0.272 us worst | <= 2 us | schematic; bias_start |
| model against transistors, DC mean | | not printed yet | <= 0.5 % FS | pending: the whole-circuit bench does not yet run the model |

## Timing

The clock generator makes, from CLK, the A/B phases of every stage and their early (bottom-plate)
phases. Its contract, held at every corner and at the four crossings (clk_order, 2026-12-25,
schematic): reset slot >= 28 ns (30.9 ns least), phase 1 >= 135 ns (139.6 ns least), phase 2 >=
175 ns (179.8 ns least), every gap between phases that must not overlap >= 3 ns (3.83 ns least),
every phase line's 10-90 % edge <= 1.5 ns (1.07 ns most).

Wake-up: EN is synchronised to CLK by two flip-flops; the stages stay in reset for 8 cycles after
that, and VALID rises 8 cycles later (rtl/seq.sv). EN low resets the sequencer at once and powers
down every OTA and the bias. The sequencer meets its self-checking bench and reset test in Icarus on
the RTL and on the synthesised gate netlist (0 failures and 0 unknown outputs in 1,234 checks a view;
seq_sim, 2026-12-26), and routes through the kit's OpenROAD flow with no violation, its worst slack
at a 5 % derate 194.1 ns setup and 0.29 ns hold at the slow corner (1.08 V, 125 C view), 194.8 ns
and 0.12 ns at the fast corner (1.32 V, -40 C view) (seq_flow, 2026-12-26; routed layout with its
extracted SPEF).

## Curves

Output spectrum of the ideal loop at -6 dBFS (model; `make datasheet`, scripts/datasheet_plots.py):

![spectrum](ds_spectrum.png)

SQNR of the ideal loop against OSR (model; the same script):

![SQNR against OSR](ds_sqnr_osr.png)

The drawn gain-of-2 stage (layout/gain2.png, from layout/gain2_core.py's GDS by layout/png.py;
610.65 x 486.80 um):

![gain2 layout](../layout/gain2.png)

## Not yet met or not built (from signoff/pending)

- Input-referred noise at ff_hot (13.50 uV against 13; schematic, noise bench, 2026-12-27).
- The stage's charge-path settling rule at ss_cold (a project row, sw_path).
- The whole-circuit run's time (95-170 min a corner on one core, depending on the machine's pace, against the architecture's 50).
- The model, noise, pd_current and adc_dc benches at the crossings, and the reference source
  impedance in two benches.
