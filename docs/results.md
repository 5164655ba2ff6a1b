# Results and run times

Every figure below names the bench and corner that made it and says where it comes from: the
schematic (hand-written netlists of cells/, the kit's PSP models in ngspice 45) or the extracted
layout of gain2 (signoff/argent_delta_core.toml: gain2 drawn by layout/gain2_core.py, extracted by
signoff with capacitance only). No figure comes from a model except those of model_ideal (the ideal
loop and stages) and of bench model (the modulator with parameters from block runs at the corner),
sections below. Corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs), ff_hot (ff, 1.32 V, 85 C, passives bcs).
Runs were made with `signoff sim signoff/argent_delta.toml BENCH --corner ...` (the core
configuration with ROOT set to the checkout) on this machine, one thread per ngspice run, on the
date given; CI's own run prints the same tables in build/signoff/*/.

## This revision: the blocks rebuilt for the corners

The blocks changed in this revision: gain2 chopped at the A/B rate with 6 pF capacitors (16 units of
1.5 pF) and switches sized by the architecture's path rule, bootstrapped VCM switches
(cells/sw_boot.sp), int1 sampling U crossed in cycle B, int1/int2 switches under the same rule,
ota_g2 a two-stage Miller OTA, VICM from a buffer, ota_i1 resized for 1/f, clkgen's line drivers for
the real gate loads. Runs: `signoff sim ... --corner C`, 2026-12-23, schematic.
On 2026-12-25 the noise bench took ota_g2's terms through the stage's charge equations as built,
and ota_i1's pair went to 480 um2 a side with a 35 uA tail (docs/design-notes.md, Noise referred as
built); the rows that this touches were rerun that day and are marked so below.

### Whole circuit

| bench | corner | result | wall time | row |
|---|---|---|---|---|
| adc_dc | ss_cold | stopped with "timestep too small" at 6.545 us (28,834 accepted points, about 1,720 a cycle) | 421 s to the stop (64 s per simulated us, about 116 min for the whole run at that pace) | dc_all, wake: pending ('tool:') |
| adc_dc | tt (CI's run of 741d865) | completed: dc_err_pct 0.024 (dc_mean 0.24976), t_valid_us 6.733, idd_ua 474.9 | about 114 min in CI (8 cores shared) | dc_typ, idd_active met; wake met at tt |
| adc_dc | ff_hot (CI's run of 741d865) | completed: dc_err_pct 0.036, t_valid_us 6.733, idd_ua 713.8; 491,395 accepted points | about 113 min in CI | dc_all, wake met at ff_hot |
| adc_dc | ss_cold (CI's run) | stopped at 6.545 us, as in the scratch run above (the stop is deterministic) | - | dc_all, wake pending ('tool:') |
| pd_current | ff_hot | ipd_ua 2.71 (VDD 2.28 uA, VCM 0.42 uA with the clock held high; 2.61 uA held low); every source through its impedance | about 5 min | idd_pd met |
| pd_current (ota_i1's 480 um2 pair and 35 uA tail, 2026-12-25) | ff_hot | ipd_ua 2.74 | - | idd_pd met |
| pd_current (clkgen to the clock contract, commit b8c940e, 2026-12-25) | ff_hot | ipd_ua 2.97 (VDD 2.52 uA with the clock held high, 2.40 uA held low) | - | idd_pd met |
| pd_current | tt | stopped at 3.39 us (at EN's fall, node vdd) | - | (the row is at ff_hot) |

Devices in the whole circuit (sg13_lv MOS instances; an m-multiplied device is one instance):
clkgen 195, ota_g2 30, the four bootstrapped VCM switches 32 (8 each); the rest as counted in the
netlists.

CI's run of commit 9bc2ee7 (`.ci/run` on a clean clone beside ../shared, 2026-12-24; the 4.5 pF ota_g2,
the two-stage ota_i2; both configurations at once on 8 cores; CI 8445 s in all): adc_dc completed at
all three corners in the installed ngspice (schematic), so dc_all and wake are judged and met:

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time | data rows | row |
|---|---|---|---|---|---|---|
| tt | 0.012 (0.249879) | 6.733 | 619.8 | 136.6 min | 500,470 | dc_typ, dc_all, wake, idd_active met |
| ss_cold | 0.097 (0.249031) | 6.733 | 374.0 | 138.7 min | 504,850 | dc_all, wake met |
| ff_hot | 0.024 (0.249758) | 6.733 | 933.8 | 140.3 min | 492,746 | dc_all, wake met |

The ss_cold run no longer stops at 6.545 us (the rows above are the 1.64 pF ota_g2's revision). The
run time misses the 25-minute budget a corner by more than five times (pending: whole_circuit_time).

CI's run of commit 7e4a397 (`.ci/run` on a clean clone beside ../shared with an empty HOME,
2026-12-24; the same circuit; the drawn core's configuration at nice 10 on 3 cores; CI 6,303 s,
105.1 min, in all, exit 0, both configurations SIGNOFF OPEN): adc_dc read the same figures as the run
of 9bc2ee7, dc_mean equal in the six digits printed:

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time | data rows |
|---|---|---|---|---|---|
| tt | 0.012 (0.249879) | 6.733 | 619.8 | 101.6 min | 500,469 |
| ss_cold | 0.097 (0.249031) | 6.733 | 374.0 | 103.6 min | 504,849 |
| ff_hot | 0.024 (0.249758) | 6.733 | 933.8 | 104.7 min | 492,745 |

The three adc_dc runs set CI's time; the rest of the main configuration was done after about 62
min and the drawn core's after about 80 (its extracted gain_ab ran at nice 10 until then).

CI's run of commit 6c0e9da (`.ci/run` on a clean clone beside ../shared with an empty HOME,
2026-12-25; ota_i1's 480 um2 pair and 35 uA tail; exit 0, both configurations SIGNOFF OPEN; CI
10,932 s in all on this machine, with scratch runs of this session beside it for part of the time):

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time | data rows |
|---|---|---|---|---|---|
| tt | 0.024 (0.249758) | 6.733 | 624.6 | 181.3 min | 501,075 |
| ss_cold | 0.048 (0.249516) | 6.733 | 376.8 | 181.7 min | 505,662 |
| ff_hot | 0.024 (0.249758) | 6.733 | 941.1 | 179.5 min | 493,155 |

The points a run are within 0.2 % of the run of 7e4a397 and a 12 us scratch cut at tt read 54,068
accepted points against 54,036 with the earlier ota_i1 (480.7 against 477.8 s), so the longer wall
time is this machine's load, not the circuit. gain_ab in the same run: tt 0.024-0.030 % (samples 3-8;
1 and 2 stopped at node vcm), ss_cold 0.147, 0.135, 0.191 % (samples 1, 2, 8; 3-7 stopped at node
vcm), ff_hot 0.037-0.042 % (7 samples; 5 stopped). The drawn core (extracted gain2): gain_err 0.0372 /
0.1134 / 0.0500 %, pm_ota 77.29 / 75.39 / 75.13, pm_cmfb 72.87 / 74.11 / 70.77 deg.

### Run time (CI's 7200 s; 2026-12-24)

CI's run of commit 9bc2ee7 took 140.8 min here, and the project's CI stopped that revision at its
7200 s. Scratch copies of signoff's own decks, one ngspice thread each, `rusage all` after the run
(schematic):

| run | machine | result | wall time | points and iterations |
|---|---|---|---|---|
| adc_dc, tt, to 12 us | idle but for one other run | 52 s per simulated us (about 95 min for the 108.8 us run) | 628.7 s | 54,036 accepted, 18,294 rejected, 231,570 iterations; load 536 s, factor 54 s |
| the same with .option klu | the same | the same points | 600.6 s | factor 28 s, load unchanged |
| gain_ab, tt, to 8 us (494 MOS, no XSPICE device) | idle | 27 s per simulated us after the start | 219.2 s | 21,883 accepted (about 1,070 a cycle), 101,255 iterations |
| gain_ab, tt, to 3 us, 7 copies at once (9 runs on 8 cores) | full | each at 0.79 of its pace alone | 153-161 s (123 s alone) | - |
| gain_ab, tt, whole 56-cycle deck (`signoff sim ... --samples 0`) | 5-9 runs | gain_err_pct 0.0272 (gain_a = gain_b = 1.9995), held-D 0.0271 | 865 s | - |
| gain_ab on the extracted gain2 (argent_delta_core, 44 cycles, 820 MOS), ss_cold | 5-8 runs | gain_err_pct 0.1134 | 1,603 s | - |

Accepted points over one adc_dc cycle (tt, cycles 20-30 of the run above): about 1,848 a cycle, of
which about 290 in the quiet stretches (5 a 5 ns: the 1 ns cap), about 550 in the 20 ns after CLK's
rise, 390 around the R slot's end (55-75 ns) and 570 after CLK's fall (195-215 ns).

Solver settings tried on this revision's adc_dc (scratch, whole 108.8 us runs; none is used):

| setting | tt | ss_cold | ff_hot |
|---|---|---|---|
| .option xtrtol=7 | stopped by hand at 8 min (the others had stopped) | stopped at 7.326 us | stopped at 4.498 us |
| .option xtrtol=3 | stopped by hand (ss_cold had stopped) | stopped at 25.69 us after 21.1 min (about 1,330 accepted points a cycle) | stopped by hand |
| reltol 1e-3 in the deck | stopped at 2.552 us | stopped at 7.244 us | stopped at 6.452 us |
| reltol 3e-4 in the deck | stopped by hand | stopped at 12.01 us | stopped by hand |

On gain_ab (tt, to 8 us): trtol 20 stopped at 0.99 us (node vcm); a 2 ns cap on the step went
through with 18,608 accepted points (15 % fewer) and 94,933 iterations (6 % fewer), not taken.

What the project changed for CI's time: gain_ab reads the same 8 A and 8 B cycles a polarity in 56
cycles (was 66); the drawn core's extracted gain_ab ends after its loop-D segments (44 cycles); the
drawn gain2's transmission gates are drawn as fewer, wider fingers (820 extracted MOS, was 1,208);
make signoff runs the drawn core's configuration at nice 10 on 3 cores. adc_dc, about 95 min a
corner on a free core, now sets CI's time: CI's run of commit 7e4a397 took 105.1 min here (adc_dc
101.6-104.7 min a corner; Whole circuit, above), against 140.8 min for 9bc2ee7.

CI's run of commit a0ed584 (`.ci/run` on a clean clone beside ../shared with an empty HOME,
2026-12-25; clkgen cut to the clock contract, gain_ab on gain2 alone; exit 0, both configurations
SIGNOFF OPEN; CI 6,365 s in all on this machine, nothing else running beside it): every bench but
adc_dc was done after about 26 min (the drawn core's configuration too); the adc_dc runs' decks
were written at 22:47 and their logs closed at 00:32 (tt), 00:29 (ss_cold) and 00:22 (ff_hot):

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time (deck to log) | data rows |
|---|---|---|---|---|---|
| tt | 0.024 (0.249758) | 6.733 | 627.0 | 105.5 min | 517,669 |
| ss_cold | 0.036 (0.249637) | 6.733 | 378.5 | 101.8 min | 521,808 |
| ff_hot | 0.024 (0.249758) | 6.733 | 944.7 | 94.7 min | 506,417 |

dc_typ, dc_all, wake and idd_active met. The points a run are 3 % above 6c0e9da's, as the 12 us cut
below read. gain_ab (gain2 alone) in the same run: gain_err met in all 24 samples (0.0286 to
0.0623 %); the stretch (0.05 %) missed in 16. The drawn core: gain_err 0.065 / 38.1 / 0.069 % at tt
/ ss_cold / ff_hot (pending), DRC, LVS and PEX clean on the 13 drawn cells.

### Run time: the clkgen cut to the clock contract (2026-12-25)

Scratch copies of signoff's adc_dc deck to 12 us, five at once beside three gain_ab runs on the 8
cores, `rusage all` after the run, schematic. These scratch folders took the kit's .spiceinit, which
leaves ngspice at two threads (found 2026-12-26, below), so the runs oversubscribed the machine and
their wall times compare only with each other:

| run | accepted / rejected points | iterations | wall time |
|---|---|---|---|
| tt, previous clkgen (195 MOS) | 54,068 / 18,384 | 231,904 | 1,750.7 s |
| tt, this clkgen (159 MOS) | 55,750 / 19,184 | 231,083 | 1,720.7 s |
| tt, this clkgen, `.tran 1n 12u 0 5n` | 49,049 / 19,412 | 218,518 | 1,707.2 s |
| ss_cold, this clkgen, 5 ns cap | 49,931 / 19,809 | 223,494 | 1,710.4 s |
| ff_hot, this clkgen, 5 ns cap | 47,346 / 18,463 | 209,432 | 1,638.0 s |

The first eleven decisions after VALID (7.234 us) are the same bits with both clkgens at tt. The
clock events still take 60-200 accepted points each (cycles 20-30): the clkgen's devices and
chained gates are not what sets the run's time (docs/design-notes.md, Clocks). The 5 ns cap is not
in adc_dc: it has not been through a whole run at every corner.

### Run time: threads, the sequencer's view and the step cap (2026-12-26)

Scratch copies of signoff's adc_dc deck (schematic, this clkgen), `rusage all` after the run.

- Threads: the kit's .spiceinit (used by the scratch folders until now) leaves ngspice at two
  threads: user time twice the wall time. A 3 us cut at tt took 149.8 s so and 206.6 s with
  `set num_threads=1`, which signoff sets in its runs.
- The machine: eight copies of the 3 us cut at once, one thread each, took 190-240 s each against
  206.6 s alone. Eight single-thread runs keep nearly their pace, so CI's time is its slowest run's
  time (adc_dc at tt), not a sharing of the cores.

12 us cuts at tt:

| run | threads | MOS | accepted / rejected points | iterations | wall time |
|---|---|---|---|---|---|
| d_cosim sequencer, 1 ns cap (adc_dc as it was) | 1 | 505 | 55,750 / 19,184 | 231,083 | 998.6 s |
| d_cosim sequencer, 5 ns cap (stopped at 33.0 us at ff_hot in a whole run: below) | 1 | 505 | 49,049 / 19,412 | 218,518 | 911.2 s |
| d_cosim sequencer, 1 ns cap | 2 | 505 | 55,750 / 19,184 | 231,083 | 606.2 s |
| transistor sequencer (build/seq/seq.sp, no XSPICE device), 1 ns cap | 2 | 799 | 34,276 / 10,700 | 150,509 | 583.9 s |

The two one-thread runs ran side by side with other scratch runs on the machine, and the two
two-thread runs side by side with nothing else: each pair's ratio holds, the absolute times do not. Without an
XSPICE device ngspice keeps trtol 7 (any XSPICE device sets it to 1), and the points fall by 39 %;
but the transistor sequencer adds 294 MOS, and the time a point rises with the devices (4.0 us a
MOS an iteration in both runs), so the time fell by 3.7 % only.

Larger steps:

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistor sequencer, 5 ns cap | stopped at 1.41 us | stopped at 0.64 us | stopped at 1.01 us |
| the same with one XSPICE bridge added (trtol 1), to 3 us | - | ran through | - |
| d_cosim sequencer, 10 ns cap, to 12 us | stopped at 3.325 us | past 4.3 us (stopped by hand) | stopped at 3.325 us |
| d_cosim sequencer, 100 ns cap, to 12 us | stopped at 3.325 us | stopped at 3.325 us | stopped at 3.325 us |

Each stop was "timestep too small": node vdd for the transistor sequencer, no cause named at
3.325 us (a CLK rise). The 5 ns cap with the d_cosim sequencer ran through 12 us at all three corners
(2026-12-25, above), and was put in adc_dc; in CI's run of commit 91dc6d2 (2026-12-26) its whole run
at ff_hot stopped at 33.0125 us (CLK's 84th rise) after 35 min with the same "timestep too small",
no cause named, and that CI was stopped. adc_dc keeps the 1 ns cap, which has completed every whole
run at every corner.

CI's run of commit 7c0cc4e (the 1 ns cap again; `.ci/run` on a clean clone beside ../shared with an
empty HOME, started 04:49): everything but adc_dc was done within about 45 min (the drawn core's
configuration SIGNOFF OPEN, DRC/LVS/PEX clean; the main configuration's model, seq_sim, seq_flow
benches as in their sections), and its three adc_dc runs, the same deck as a0ed584's, were still
running after 141 min at 07:10, when this was written. The machine itself had slowed: the same 3 us
cut of adc_dc at tt, one thread, took 268.0 s at 07:06 against 206.6 s at 03:00.

Accepted points over one cycle (tt, d_cosim sequencer, 1 ns cap, cycles 20-30), in the bursts that
follow each clock event:

| ns after CLK's rise | clock lines that move there (clkgen's sequence) | points |
|---|---|---|
| 0-2.5 | Q2E, then Q2, F, V, T fall | 238 |
| 5.3-12.3 | Q1E, then Q1, DP/DN, R, RE rise; gain2's reset | 261 |
| 43-45.5 | RE, then R fall | 197 |
| 48.8-50.8 | G1, S, then G1E and T rise | 107 |
| 195.3-196 | CLK falls | 63 |
| 200.3-208.8 | Q1E, G1E, then Q1, G1, S fall; Q2E, then Q2, F, V, T rise (the comparator strobes at Q2's rise) | 525 |
| 210.3-211.5 | after Q2's rise | 27 |
| elsewhere | the 1 ns cap between events | 436 |

### CI's run of commit 005fec6 (2026-12-26; adc_dc as a command bench)

`.ci/run` on a clean clone beside ../shared with an empty HOME, started at 13:50. For its first 80
min or so the machine also ran three or four scratch ngspice runs beside CI's eight jobs. adc_dc's
decks were written at 13:50:47. Its tables were closed at 16:30 (tt, 159.5 min), 16:23 (ss_cold,
152.5 min) and 16:16 (ff_hot, 145.5 min). CI ended at about 16:39 (169 min):

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | dc_mean_model | dc_agree_pct |
|---|---|---|---|---|---|
| tt | 0.0242 (0.249758) | 6.7326 | 627.0 | 0.249879 | 0.0121 |
| ss_cold | 0.0363 (0.249637) | 6.7327 | 378.5 | - | - |
| ff_hot | 0.0242 (0.249758) | 6.7325 | 944.7 | 0.249879 | 0.0121 |

- The whole circuit's figures are those of a0ed584's CI.
- At ss_cold the model's gain_ab run stopped at 10.6137 us at node vcm (R9), so the bench printed
  no agreement there.
- agree is met at tt and ff_hot (schematic against model).

The main configuration read SIGNOFF FAIL:

- dc_all and wake were unmeasured at ss_cold. The command's note on the failed block run quoted
  ngspice's "Timestep too small", and signoff read that as a failure of the whole-circuit run that
  printed the figures.
- The next commit names the deck and its log instead.
- A `signoff sim ... adc_dc --corner ss_cold` in a scratch copy checked it: a stub deck there handed
  the command this CI's ss_cold table. dc_typ, dc_all, wake and idd_active were measured (0.0363 %,
  6.733 us, 378.5 uA), and agree was "not measured", which is its pending row. That is not a whole
  run, and CI was not rerun on that commit.

Everything else was as expected:

- The main configuration's other rows are met or pending (noise_in, sw_path, sndr at ss_cold), and
  its faults read 2 of 3, fault_circuit_model pending.
- The drawn core's configuration read SIGNOFF OPEN (DRC, LVS, PEX 13 of 13).

### CI's run of commit 4b728e8 (2026-12-26, third session; R9's sw_boot merged)

`.ci/run` on a clean clone beside ../shared with an empty HOME, started at 20:52:52, one helper's
runs (one or two ngspice) beside it. Read at 23:23, when this was written:
- The drawn core's configuration: SIGNOFF OPEN (DRC, LVS, PEX 13 of 13; its faults 1 of 1).
- The main configuration: every bench but adc_dc had finished by about 21:40. bench model read
  sndr_db 78.36 / 79.53 / 77.78 at tt / ss_cold / ff_hot, the same as the scratch runs.
- adc_dc: the model's block decks beside it completed at all three corners, gain_ab at ss_cold
  included (gain_a 2.00055, gain_b 2.00056). The whole circuit (read at 23:37): ff_hot dc_err_pct
  0.0242, t_valid_us 6.7325, idd_ua 945.8, dc_agree_pct 0 (dc_mean_model 0.249758), about 157 min;
  ss_cold dc_err_pct 0.0484, t_valid_us 6.7327, idd_ua 379.2, dc_agree_pct 0.0484 (dc_mean_model
  0.25000; the agreement's first measurement at ss_cold), about 162 min; tt still running after
  165 min. The tt run was still going after 170 min when the session ended and was stopped with it, so
  that CI has no tt figures, fault runs or verdict.

### Run time: the same points since 005fec6; the machine's pace (2026-12-27)

Scratch copies of CI's adc_dc deck at tt (the deck signoff wrote for commit 77405b6, with each
revision's cells), cut to 6 us, one thread each, `rusage all`, the three side by side beside CI's
three whole runs and two helpers' runs (schematic):

| cells of | accepted / rejected points | iterations | analysis time |
|---|---|---|---|
| 005fec6 (the circuit of a0ed584's CI, 94.7-105.5 min a corner) | 27,296 / 9,249 | 112,684 | 676.6 s |
| 4b728e8 (design review R9's sw_boot) | 27,170 / 9,131 | 112,037 | 649.6 s |
| 77405b6 (this revision: branch sw-path's integrators) | 27,528 / 9,322 | 113,489 | 657.9 s |

- Over these 6 us the circuit's cost has not changed since 005fec6: the points and iterations
  agree within 1.3 %. The cut holds the bias's start, the reset (RST falls at 4.1 us) and about
  five cycles of conversion only; the converting cycles after VALID (7.2 us), where the
  integrators of branch sw-path run at more current, were not compared.
- The time per iteration has: a 12 us cut took 628.7 s on an idle machine on 2026-12-24, and 6 us
  now take 650-677 s. At that pace a whole run takes about 200 min of CPU; CI's whole runs of
  77405b6 here had taken 206 min each at 06:11 and had not finished (next section), so the
  converting cycles may cost more than before, which these cuts do not show.
- Two causes were seen on this machine. The kernel groups processes by session (autogroup), so
  each helper's session weighed as much as CI's whole session, and `nice` inside a session does not
  change that: CI's whole runs had averaged about 42 % of a core over their first 10 min when the
  helpers' groups were given the lowest weight (02:43 today; a slip in that script also lowered
  CI's own group for part of the next 40 min, so CI's runs had 39 min of CPU after 51 min). And the virtual cores share their physical cores, so even at 100 %
  of a core each run is slower while the other cores are busy.

### CI's run of commit 1d7bf6b (2026-12-28, second session; the same circuit as dac145b)

`.ci/run` on a clean clone beside ../shared with an empty HOME, 22:15:24 to 23:52 (5,826 s,
97.1 min), exit 0; nothing else ran on the machine. 1d7bf6b adds only dac145b's record below to
this file. pytest 237 passed.
- The main configuration: SIGNOFF OPEN. spec 70 of 72 in 5,648 s (noise_in and sw_path open as
  pending, the same figures as dac145b's); faults 3 of 3 in 163 s.
- adc_dc (schematic): the same figures and data rows as dac145b's (528,270 / 532,366 / 513,901);
  wall time (deck to table) 93.1 / 94.1 / 89.7 min at tt / ss_cold / ff_hot, against 130.7 / 133.0
  / 127.2 min for the same points two hours before on the same machine. The machine's pace alone
  moved the whole-circuit run by about 30 % (whole_circuit_time, signoff/pending).
- The drawn core's configuration: SIGNOFF PASS. DRC, LVS and PEX 13 of 13; spec 5 of 5 in 1,206 s,
  the same figures as dac145b's (extracted, nominal matching).

### CI's run of commit dac145b (2026-12-28, second session; the same circuit as f3b02d2)

`.ci/run` on a clean clone beside ../shared with an empty HOME, 19:55:35 to 22:12 (8,193 s,
136.6 min), exit 0; nothing else ran on the machine. The commits since f3b02d2 change comments, docs,
a test input and the pending list's text only. pytest 237 passed.
- The main configuration: SIGNOFF OPEN. spec 70 of 72 in 7,982 s (noise_in and sw_path open as
  pending, the same figures as f3b02d2's); faults 3 of 3 in 187 s.
- adc_dc (schematic): dc_err_pct 0.0121 / 0.0484 / 0.0121, t_valid_us 6.7326 / 6.7327 / 6.7325,
  idd_ua 758.8 / 458.8 / 1141.4, dc_agree_pct 0 / 0.0484 / 0.0121 at tt / ss_cold / ff_hot; data
  rows 528,270 / 532,366 / 513,901, the same as f3b02d2's; wall time (deck to table) 130.7 / 133.0 /
  127.2 min. The devices are those counted under e27275c's run below.
- The drawn core's configuration: SIGNOFF PASS. DRC, LVS and PEX 13 of 13; spec 5 of 5 in 2,271 s,
  the same figures as f3b02d2's (extracted, nominal matching).

### CI's run of commit f3b02d2 (2026-12-28; the substrate ties for LU.b)

`.ci/run` on a clean clone beside ../shared with an empty HOME, 15:26:30 to 17:43 (8,232 s,
137.2 min), exit 0; nothing else ran on the machine. pytest 237 passed.
- The main configuration: SIGNOFF OPEN. spec 70 of 72 in 7,991 s (noise_in and sw_path open as
  pending: vn_uv 12.93 / 12.43 / 13.50 uV, sw_path 3.07e-6 / 3.22e-4 / 1.07e-7 at tt / ss_cold /
  ff_hot); faults 3 of 3 in 221 s (fault_circuit_model caught at every corner, the first CI run
  since 65f8047's mend).
- adc_dc (schematic; the circuit is e27275c's, the layout change does not enter it): dc_err_pct
  0.0121 / 0.0484 / 0.0121, t_valid_us 6.7326 / 6.7327 / 6.7325, idd_ua 758.8 / 458.8 / 1141.4,
  dc_agree_pct 0 / 0.0484 / 0.0121; data rows 528,270 / 532,366 / 513,901, the same as e27275c's
  to the row; wall time 131.5 / 133.1 / 125.1 min (e27275c's: 117.3 / 118.5 / 114.6). The devices
  are those counted under e27275c's run below.
- The drawn core's configuration: SIGNOFF PASS. DRC, LVS and PEX 13 of 13; spec 5 of 5 in 1,964 s:
  gain_err 0.0655 / 0.0270 / 0.0690 %, pm_ota_g2 78.04 / 74.74 / 76.34, pm_cmfb_g2 73.24 / 74.17 /
  71.21 deg (extracted, nominal matching); faults 1 of 1.

### CI's run of commit e27275c (2026-12-27, fifth session; bias's wider IBG2 copies)

`.ci/run` on a clean clone beside ../shared with an empty HOME, 16:34:39 to 18:39:30 (124.9 min,
7,491 s), exit 2. make fullscale's three whole runs (nice 19, from 16:34) and make crossings (nice
19, 17:12-17:28) ran beside it.
- The main configuration: SIGNOFF FAIL.
  - spec 70 of 72 in 7,111 s: noise_in and sw_path open as pending; every other row met, the six
    fc_g2_* rows among them.
  - faults 2 of 3 in 367 s. fault_circuit_model's copy stopped at ss_cold in the model's noise
    deck ("Transient op failed": gmin and source stepping failed from zero with the planted
    ota_i1). sndr then had no value there, and signoff reads that as an error, not as the row
    going from pass to fail. It was caught by sndr at tt and ff_hot. Mended in 65f8047 (noise.sp
    starts its operating point from the OTAs' outputs at mid-rail, as stab_g2 does; the clean
    noise figures are identical to every printed digit at the three corners). The same copy with
    that start read vn_uv 18.18 uV at ss_cold.
- adc_dc (schematic):

  | corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | dc_mean_model; dc_agree_pct | wall time | data rows |
  |---|---|---|---|---|---|---|
  | tt | 0.0121 (0.249879) | 6.7326 | 758.8 | 0.249879; 0 | 117.3 min | 528,270 |
  | ss_cold | 0.0484 (0.249516) | 6.7327 | 458.8 | 0.25000; 0.0484 | 118.5 min | 532,366 |
  | ff_hot | 0.0121 (0.249879) | 6.7325 | 1141.4 | 0.249758; 0.0121 | 114.6 min | 513,901 |

  idd_active 758.8 uA at tt against 800 (706.1 before IBG2's change; 758.5 estimated from
  iota_ua). The same points as a506a93's runs within 0.2 %, 10-12 % less wall time: the machine's
  pace (Run time, below). About 1,900 accepted points a cycle at tt (528,270 rows over 279 cycles).
  Devices, counted in the flattened deck on 2026-12-27 (ngspice `listing e`, sg13_lv instances; an
  m-multiplied device is one): 508 MOS, of them clkgen 162, gain2 128, int1 71, int2 65, comp 35,
  bias 30, the sequencer's output buffers 8; and 18 rppd.
- The drawn core's configuration: SIGNOFF PASS. DRC, LVS and PEX 13 of 13; spec 5 of 5 in 1,825 s:
  gain_err at nominal matching 0.0655 / 0.0271 / 0.0690 % at tt / ss_cold / ff_hot, pm_ota_g2
  78.08 / 74.77 / 76.38 and pm_cmfb_g2 73.26 / 74.18 / 71.23 deg on the extracted leaves (fd2 14.86
  / 10.54 / 19.19 MHz there: ss_cold under the contract's 10.6, which holds the schematic); faults
  1 of 1.

### CI's run of commit a383700 (2026-12-27, fourth session)

`.ci/run` on a clean clone beside ../shared with an empty HOME, started at 10:49:10 beside the last
minutes of a506a93's whole runs. It passed in 8,136 s (135.6 min), exit 0; nothing else ran beside
it after 11:01.
- The main configuration: SIGNOFF OPEN. spec 64 of 72 in 7,885 s: noise_in, sw_path and the six
  fc_g2_* rows are open as pending (stab_g2 at bias's band low end: above); every other row is met.
  faults 3 of 3 in 235 s: fault_circuit_model is caught by sndr at last.
- adc_dc: the same figures as a506a93's CI to every printed digit, and the same data rows (528,262 /
  532,301 / 513,062). Wall time 129.9 / 131.4 / 128.0 min at tt / ss_cold / ff_hot.
- The drawn core's configuration: SIGNOFF PASS. DRC, LVS and PEX 13 of 13; spec 5 of 5 (cap_ratio,
  gain_err at nominal matching 0.0665-0.0694 %, pm_ota_g2 72.07 deg at ss_cold, pm_cmfb_g2 70.39
  deg at ff_hot, corners); faults 1 of 1.

### CI's run of commit a506a93 (2026-12-27, fourth session; the recovered work)

`.ci/run` on a clean clone beside ../shared with an empty HOME, started at 08:41:17 and ended at
11:01:23 (140.1 min), exit 2. No helper ran. This session's own scratch runs (`signoff sim` at nice
19, up to about six ngspice at once on the cores the whole runs left free) ran from 08:43 to about
10:15, and the next CI (a383700) started at 10:49, beside the whole runs' last minutes.
- The main configuration: every bench but adc_dc had finished by 09:19 (38 min).
- adc_dc (schematic; the circuit of branch sw-path):

  | corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | dc_mean_model; dc_agree_pct | wall time | data rows |
  |---|---|---|---|---|---|---|
  | tt | 0.0242 (0.249758) | 6.7326 | 706.1 | 0.249879; 0.0121 | 130.8 min | 528,262 |
  | ss_cold | 0.0606 (0.249394) | 6.7327 | 423.1 | 0.25000; 0.0606 | 133.9 min | 532,301 |
  | ff_hot | 0.0242 (0.249758) | 6.7325 | 1068.0 | 0.249758; 0 | 129.3 min | 513,062 |

  dc_typ, dc_all, wake, idd_active and agree are met; agree is measured at all three corners for
  the first time. Against the circuit of 7e4a397 (500,469 / 504,849 / 492,745 data rows) the runs
  take 5.6 / 5.4 / 4.1 % more points; the 6 us cuts (above) agreed within 1.3 %, so the extra points
  are in the converting cycles, where branch sw-path's integrators run at more current. A point
  took 14.9 ms at tt against 12.2 ms in 7e4a397's CI.
- signoff's spec item: 70 of 72 in 8,039 s; noise_in and sw_path open as pending.
- Faults: 2 of 3 in 348 s after the spec. fault_circuit_model's copy stopped in clip.sp at
  ss_cold, as in 77405b6's CI. Its pending key had no colon, so signoff read it as the project's own
  key, and the verdict was SIGNOFF FAIL. Mended in b413a20 (the clip deck's sweep runs on to 1.5 tsw;
  docs/design-notes.md).
- The drawn core's configuration: SIGNOFF OPEN. DRC, LVS and PEX 13 of 13 (1,412-1,415 s), spec 5 of
  7 in 2,168 s (pm_ota_g2 and pm_cmfb_g2 open: bias not drawn), faults 1 of 1.

### CI's run of commit 77405b6 (2026-12-27; branches sw-path and model-clip merged)

`.ci/run` on a clean clone beside ../shared with an empty HOME, started at 02:32:07 (a start at
01:46 on 576308a was stopped at 02:31 to take the model's clipping in). Helpers' runs shared the
machine until about 05:00 (Run time: the same points since 005fec6, above).
- The drawn core's configuration: SIGNOFF OPEN (DRC, LVS, PEX 13 of 13).
- The main configuration: every bench but adc_dc had finished by 03:41 (overload_stress last).
  adc_dc's block decks completed at all three corners (noise vn_uv 11.73 at 27 C, 9.86 at -40 C, 13.33 at 85 C).
- adc_dc's three whole runs (the circuit of branch sw-path: idd_active and agree not yet measured on
  it) ended at 06:15-06:19 (about 223 min of wall time at tt):

  | corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua |
  |---|---|---|---|
  | tt | 0.0242 (0.249758) | 6.7326 | 706.1 |
  | ss_cold | 0.0606 (0.249394) | 6.7327 | 423.1 |
  | ff_hot | 0.0242 (0.249758) | 6.7325 | 1068.0 |

  dc_typ, dc_all, wake and idd_active (706.1 against 800 at tt) met. The model's gain_ab deck beside
  each whole run, at nice 10 on a machine full of CI's and helpers' runs (about 5 % of a core at
  02:42), left a log that ends at its operating point's print (last written 15 s after its start)
  at every corner: the block runner's 20 min limit a deck is the one path that ends a deck with no
  line of its own (the command's note does not name the cause), so dc_mean_model and dc_agree_pct were not printed
  and agree is unmeasured: this CI reads FAIL on agree. Commit c4ffde2 bounds each of these decks by the whole run's own bound (230 min) instead of 20 min; it was not through CI in this session. signoff's spec
  item there: 69 of 72 (13,645 s), agree failed with no value at all three corners, noise_in and
  sw_path open as pending; every other row met. Faults 2 of 3: fault_circuit_model's copy
  stopped in benches/clip.sp at ss_cold (its measure found no edge within the sweep with the
  planted ota_i1), so the fault was caught as an error, not by sndr; it is listed in
  signoff/pending again. Verdict: SIGNOFF FAIL (spec, faults), exit 2, at 06:28; the drawn core's
  configuration SIGNOFF OPEN.

After CI had started, branch core-reset (the drawn core's reset switches, layout only) was merged
(5f835b2). Its configuration was run on a fresh clone of the merge (`make seq layout pytest`, then
`signoff run -j 2 signoff/argent_delta_core.toml`, empty HOME, 05:03-05:35): SIGNOFF OPEN, DRC,
LVS and PEX 13 of 13, faults 1 of 1, gain_err 0.0665 / 0.0670 / 0.0694 % and cap_ratio met, only
pm_ota_g2 and pm_cmfb_g2 open (bias not drawn; 74.33 and 70.75 deg at their worst corners on the
extracted leaves). The main configuration does not read the layout.

### Run time: this circuit against 7e4a397's, through the converting cycles (2026-12-27, fifth session)

Scratch copies of the adc_dc deck that signoff wrote at tt in CI's run of a506a93 (the circuit of
HEAD), cut to 16 us (the bias's start, the reset, VALID at 7.2 us and about 22 converting cycles),
one thread each, `rusage all`, the five side by side on an otherwise idle machine (schematic). The
deck of commit 7e4a397 (its own cells and sequencer view, the last revision the project's CI took
in, 105.1 min here then) ran beside them; the three others are this circuit with one group of
7e4a397's cells put back:

| cells | accepted / rejected points | iterations | analysis time |
|---|---|---|---|
| this circuit (a506a93's) | 76,066 / 26,127 | 313,364 | 909.7 s |
| 7e4a397's | 72,126 / 24,536 | 309,578 | 957.6 s |
| this circuit, 7e4a397's clkgen | 74,225 / 25,134 | 316,071 | 969.8 s |
| this circuit, 7e4a397's int1, int2 and their OTAs and CMFBs | 75,852 / 26,036 | 312,983 | 920.6 s |
| this circuit, 7e4a397's gain2, ota_g2, cmfb_g2 and sw_boot | 75,331 / 25,967 | 311,356 | 909.1 s |

- This circuit takes 5.5 % more accepted points a cycle after VALID than 7e4a397's (1,902 against
  1,804; 1,802 against 1,708 before VALID), as CI's data rows showed (5.6 % at tt), but 1 % more
  iterations and 5 % less time over the cut. No block put back makes it faster.
- So the circuit's cost a cycle is that of 7e4a397, whose CI took 105.1 min here; CI's 135.6-140.1
  min for this revision here come from the machine's pace. The pace moves within minutes: eight
  copies of a 6 us cut of the same deck at once took 296-304 s each (ending at 15:36), and three of
  them at once 342-358 s (ending at 15:47; one thread each, nothing else running).
- What the run costs is the circuit's points and devices (the sections below); this session found
  no change to either that takes a sixth off (whole_circuit_time, signoff/pending).

### Run time: what sets the points a cycle (2026-12-26, second session)

Scratch copies of signoff's decks, `signoff sim ... --corner tt` in scratch folders, one ngspice
thread each, schematic. Not whole runs.

adc_dc:

- Cut to 13.0 us (0.5 us and 32 cycles) at tt: 1,053.1 s, 60,328 accepted and 20,762 rejected
  points, 249,984 iterations, about 4.2 ms an iteration. At that pace the whole 108.9 us run takes
  about 140 min on this machine today.
- Cut from 5.0 to 6.6 us with every node saved (cycles 13-15: about 1,855 accepted points a cycle):
  the load takes 82 % of the time (424 of 520 s).
- `perf record` on the same deck for 120 s: 59 % of the samples are in psp103.osdi (51 % in its
  evaluation), 13 % in libm (called by the model), 25 % in ngspice itself.
- So the time is the PSP devices' evaluations: devices times iterations.

clkgen alone sets the points. This is clk_order's deck with its modelled loads, one XSPICE bridge
added (so ngspice takes trtol = 1, as in adc_dc) and a 1 ns print step. It takes 1,880 accepted
points a cycle, the same as the whole circuit's 1,855. Every burst is the same as in adc_dc:

| ns after CLK's rise | 0-15 | 42-53 | 195-197 | 198-214 | quiet (1 ns cap) |
|---|---|---|---|---|---|
| points | 549 | 353 | 61 | 556 | 362 |

The same loads with no clkgen, each line driven from a source through 50 ohm with a smooth
(tanh) 0.5 ns edge and no breakpoint:

| line timing | points a cycle |
|---|---|
| each line at clkgen's own crossing times | 1,399 |
| every line of an event at one time (9 event times a cycle) | 994 |
| the same, each line moved at random within +-0.1 ns | 1,041 |
| the same, within +-0.2 ns | 1,088 |

- With each line driven instead through four tapered inverters (inv_1, inv_4, inv_16 and a last
  stage of 1-12 fingers of 4u/8u) from the same aligned sources: 1,580.
- With PWL sources the counts are 1,867, 1,001, 1,560 and 1,676: each PWL corner is a breakpoint,
  so every moved edge adds its own small steps.
- So the loads' edges, spread over each event, cost about 1,000 points a cycle beyond the quiet
  stretches. clkgen's own internal stages cost about 480 more.

clkgen variants on that deck (tt):

| variant | points a cycle |
|---|---|
| as built | 1,880 |
| the timer's refill PMOS at 4 um (its reset falls inside Q1's fall) | 1,848 |
| d_e RCs at 4 um of rppd (leads 0.53-0.76 ns) | 1,843 |
| T1/T2 as one NAND3 of RB, F*B and G1E | 1,850 |
| the A/B slave three times wider | 1,871 |
| Q1 and Q2 drivers doubled | 1,897 |
| all five together | 1,750 |
| a dual-rail output stage: every line one gate from k1n/k1, k2n/k2 and static inputs | 1,879 |

- The dual-rail cut has 99 hand-drawn MOS and 32 cells. It met clk_order at tt: gap 4.89 ns, R
  38.4 ns, S1 151.6 ns, F1 184.7 ns, slowest edge 0.94 ns.
- It brought each event's lines within about 1 ns of each other, but its own internal stages cost
  what the alignment saved.
- None of these is in the circuit: none gains more than 7 %, and none has run through adc_dc.

### Run time: CI's tail, the block decks beside the whole circuit, a 2 ns cap (2026-12-26, third session)

- What CI runs after the whole circuit: signoff runs the faults after every bench (CI's run of
  005fec6: the fault folders were written at 16:30:07, when adc_dc's last corner closed), so the
  longest fault run adds to CI's time. fault_circuit_model reruns bench model at three corners, and
  bench model ran its five block decks one after another: 16:30 to 16:35 there. gain_ab, the longest
  deck, now runs beside the others (model/blocks.py): bench model took 127 s at tt and 151 s at
  ff_hot with stab_g2 added (`signoff sim`, 2026-12-26), and 114 s for the three corners at once
  after the r9-boot merge, against 3 min 11 s before.
- adc_dc's own block decks (the model's DC mean, beside the whole circuit) run at nice 10, so that
  while the machine holds more runs than cores (the first minutes of CI: three whole-circuit runs,
  their block decks, three more benches and the drawn core's two) the whole circuit keeps its core.
- A 2 ns cap on the step (`.tran 1n {tstop} 0 2n`, scratch worktrees, the whole deck at tt, ss_cold
  and ff_hot through `signoff sim`, started 18:55): no run had finished after 104 min of CPU time
  each (1 h 53 min of wall time, the machine shared with up to seven helper and model runs), when
  they were stopped for CI. The 1 ns cap's whole runs took 94.7-105.5 min in a0ed584's CI. So no gain
  was shown, the cap was not taken, and no figure of those runs exists.
- What ngspice does with the sequencer's XSPICE devices: ngspice 45's cktdojob.c lowers trtol to 1
  whenever the circuit holds an 'A' device, unless the control variable xtrtol is set; every adc_dc
  log says "Reducing trtol to 1 for xspice 'A' devices" (CI's run of 005fec6). The earlier
  measurement with the sequencer as transistors (no 'A' device, trtol 7): 39 % fewer accepted points
  on the same 12 us cut. That setting is a simulator option, outside what the project changes; it is
  listed for the limits' owner in whole_circuit_time.

### gain_ab: gain2 alone at the clock and bias contracts' limits (2026-12-25)

benches/gain_ab.sp now holds gain2 alone (design review R3): its clock lines from bench sources
through 100 ohm at the contract's minimum widths (R slot 28 ns, phase 1 135 ns, phase 2 175 ns, gaps
3 ns at 10 %, 1.5 ns 10-90 % edges, early lines 3 ns ahead; the period's 39.1 ns of slack at the end
of phase 2, after int1 has taken U), IBG2 at bias's band low end (9.0 / 5.2 / 13.8 uA at tt /
ss_cold / ff_hot) and VICM at its band's high end (0.40 / 0.37 / 0.43 V) through 2 kohm with 20 pF,
loaded by int1's sampling network built in the deck, D a fixed pattern. 144 MOS (gain2's 128 with
its RST inverter, int1's network 16; one a model instance, m not expanded) against the full-context
deck's 494. The full-context deck is benches/gain_ab_full.sp (make gain_cal). Both decks read VID
and U just before G1E's and Q2E's fall: read on the edge (as before), the opening switches' kick is
in the reading (0.1-0.2 mV, about 0.07 % of gain at tt; scratch runs of both decks, below).
Schematic; `signoff sim signoff/argent_delta.toml gain_ab --corner C` with --samples 0 (nominal) or
the lock's 8 samples, commit 3ab7843.

Nominal (--samples 0):

| corner | gain_a | gain_b | gain_err_pct | held-D | settle ph1 U / grounds, ph2 U / grounds | wall |
|---|---|---|---|---|---|---|
| tt | 1.99887 | 1.99887 | 0.0565 | 0.0564 | 9.0e-6 / 7.7e-6, 2.6e-5 / 2.4e-5 | about 2 min |
| ss_cold | - | - | stopped at 10.61 us, "timestep too small" at node vcm (on the R slot's rise, where V1 and V2 rise) | - | - | 47 s to the stop |
| ss_cold, scratch (the same deck with VICM's 2 kohm and 20 pF written as numbers, not {ricm} {cicm}) | 2.00069 | 2.00069 | 0.0343 | 0.0429 | 6.6e-4 / 5.6e-4, 2.2e-4 / 2.3e-4 | 125 s |
| ff_hot | 1.99876 | 1.99877 | 0.0618 | 0.0615 | 2.2e-6 / 1.6e-6, 2.4e-6 / 2.2e-6 | 91 s |

The ss_cold stop: the same circuit with the resistor and capacitor written as numbers completes
(an earlier run of this deck, with the edge reading, completed too, and so did all 8 ss_cold
samples), so whether a run meets design review R9's divergence turns on the last bits of a value:
the bench does not remove R9; the cell's fix (a defined DC state on the boosted nodes) is still
needed. Settling (settle_ph1_u, settle_ph1_g, settle_ph2_u, settle_ph2_g: the change of U, and of
twice the grounds' differential, over the last 5 ns before each reading instant relative to that
phase's step of U, the largest over the 32 loop-D read cycles; not the residue itself, see the
deck's header): met against R2's 1e-4 at tt and ff_hot, not at ss_cold (phase 1 6.6e-4, phase 2
2.2e-4), where gain_a and gain_b read above 2 as R2 describes (phase 1's unsettled grounds).

With mismatch (the lock's 8 fixed-seed samples, `-j 2`; wall a sample: the time between successive
samples' ends, two at once, with the other designer's three to five ngspice runs on the machine):

| corner | samples completed | gain_err_pct over the samples (gain_a, gain_b) | held-D | settle ph1 U / grounds, ph2 U / grounds, largest sample | wall a sample (8 samples) |
|---|---|---|---|---|---|
| tt | 8 of 8 | 0.0563-0.0567 (1.99886-1.99888, 1.99886-1.99888) | 0.0560-0.0567 | 1.5e-5 / 1.3e-5, 3.3e-5 / 3.0e-5 | 89-96 s (381 s) |
| ss_cold | 8 of 8 | 0.0286-0.0459 (2.00056-2.00101, 2.00059-2.00092) | 0.0365-0.0552 | 7.3e-4 / 6.1e-4, 2.4e-4 / 2.4e-4 | 86-112 s (390 s) |
| ff_hot | 8 of 8 | 0.0613-0.0623 (1.99873-1.9988, 1.99875-1.99879) | 0.0611-0.0618 | 3.7e-6 / 2.8e-6, 3.7e-6 / 2.9e-6 | 88-96 s (411 s) |

No sample stopped: 24 of 24 complete (the full-context deck lost 8 of 24 to "timestep too small" at
node vcm in CI's run of 6c0e9da, design review R9). The row gain_err (<= 0.2 %) is met in every
sample; the stretch (0.05 %) at ss_cold only, where the error is phase 1's unsettled grounds
pushing the gain above 2 (R2), not a better stage. An earlier set of the same 24 samples with the
edge reading (commit 379ad1f) also completed 24 of 24: tt 0.093-0.099, ss_cold 0.0004-0.015,
ff_hot 0.078-0.082 %.

Calibration (make gain_cal: scripts/gain_cal.sh tt, signoff/cal/gain_cal.toml; nominal matching), first with the previous clkgen:
clk_order at tt gives R 50.37 ns, phase 1 (S1) 129.68 ns, phase 2 (F1) 187.67 ns; the gain-alone deck
with these widths (slack 9.42 ns) reads gain_a = gain_b = 1.99889, gain_err_pct 0.0556; the
full-context deck 0.0562: a difference of -0.0006 % (absolute), within the architecture's 0.01. The
first calibration, with both decks reading on the edges, read 0.0953 against 0.0271 (+0.068 %):
scratch runs of both (tt, nominal, to cycle 10 and 16) showed U and VID equal to 0.01 mV before the
edges (U/VID 1.99890 and 1.99887 read 2 ns before) and a kick of 0.1-0.2 mV on them at G1E's and
Q2E's fall, caught at different points of its swing by the two decks' reading instants (an
internal gate's crossing in clkgen, the source's 50 % point here). With the edge reading the
gain-alone figure read 0.0991 with bias's nominal IB and VICM (9.75 uA, 0.360 V), 0.0987 with VICM
through 10 ohm, and 0.1662 with 0.6 ns edges, 7 ns gaps and 2 ns leads; with the settled reading the
last reads 0.0565 (0.0556 with the contract's 1.5 ns edges, 3 ns gaps and 3 ns leads), so that
0.11 % was the edge reading's; the IB and VICM runs were not repeated with the settled reading.
With this clkgen (commit a0ed584, `make gain_cal`, tt, nominal, 2026-12-25, schematic): clk_order
gives R 37.51 ns, phase 1 152.17 ns, phase 2 184.37 ns; the full-context deck reads 0.05501 %, the
gain-alone deck with those widths 0.05436 %: a difference of -0.00065 % (within 0.01).

On the extracted gain2 (signoff/argent_delta_core.toml, held = 0: 40 cycles; 836 MOS, 510 s for the
three corners at once, extraction included; `signoff sim ... gain_ab --corner tt,ss_cold,ff_hot`,
2026-12-25): tt gain_a 1.99877, gain_b 1.99863, gain_err_pct 0.0651; ff_hot 1.99871, 1.99855,
0.0685; ss_cold 2.76557, 2.75830, 38.10 %: missed, the stage not working. At ss_cold the grounds'
differential at RE's fall reads 23.8 mV (0.08 mV at tt), U at the end of phase 1 about 0.60 V for
0.27 V at the input, and the grounds' common mode 38.6 mV under VICM: the R slot does not empty the
extracted stage. Not the bias band's ends: with bias's nominal IB 5.9 uA and VICM 0.33 V the same run
reads 35.09 %, with VICM 0.33 V alone 35.36 %, with IB 5.9 uA alone 37.68 %. The full-context deck on
the same extraction read 0.1134 % at ss_cold (2026-12-24) with clkgen's 61 ns R slot against the
contract's 28 ns here. With the R slot alone lengthened on the extraction at ss_cold (`--at wr=...`, the rest at the contract's minimums and the band's ends): 40 ns reads 9.70 % (gain_a 2.2005, the grounds' differential 15.8 mV at RE's fall), 61 ns 0.3835 % (2.0080, 2.2 mV). So the drawn stage's R slot needs far more than the contract's 28 ns at ss_cold: the architecture's 2.3 ns path figure (sw_ron, schematic switches) does not hold for the extracted reset path, and the clock contract's R slot minimum and the drawn gain2 disagree. Not looked into further here. (Later, 2026-12-27: the cause measured, the drawn reset switches' narrow fingers, and fixed in the layout: 0.0670 % at ss_cold at the contract's 28 ns; The drawn gain stage, The reset path on the extracted gain2.)

### Design review R9: gain_ab's stops at node vcm and sw_boot (2026-12-26, schematic)

Commands from the project's root with ROOT=$PWD, `signoff sim signoff/argent_delta.toml BENCH --corner C`
(one ngspice thread a run, the lock's fixed seeds), on this revision's cells unless said. The cause
and the trials are in docs/design-notes.md (Simulation, "Stops at node vcm"). The cell is unchanged:
a trial with XMD's gate on P (commit 80804f5 of branch r9) was measured and not kept.

| run | cell | result |
|---|---|---|
| gain_ab, ss_cold, --samples 0 | as is | stopped at 10.6137 us, "timestep too small" at node vcm (R's rise: V1, V2 rise), 56 s |
| gain_ab, ss_cold, --samples 0 | XMD on P | completed: gain_a 2.00075, gain_b 2.00075, gain_err_pct 0.0375, held-D 0.0458; settle ph1 U / grounds 6.6e-4 / 5.6e-4, ph2 2.1e-4 / 2.3e-4 |
| gain_ab, ss_cold, --samples 8 -j 3 | XMD on P | 8 of 8 completed: gain_err_pct 0.0334, 0.0306, 0.0427, 0.0468, 0.0349, 0.0369, 0.0446, 0.0499 (samples 1-8; gain_a 2.0006-2.0011, gain_b 2.0006-2.0010) |
| gain_ab, tt, --samples 8 -j 3 | XMD on P | 7 of 8: 0.0563-0.0568 %; sample 2 stopped at 12.348 us at node vcm (F's rise: a V rise); signoff: row not measured |
| sample 2's deck at tt (signoff's run.sp, XMD put back on CKB, scratch) | as is | completed: gain_a 1.99886, gain_b 1.99887, gain_err_pct 0.0567 |
| sw_ron, tt / ss_cold / ff_hot (-j 2) | XMD on P | boot_on_margin_mv 69.7 / 42.9 / 63.8 (68.8 at -40 C); Ron 0.095 / 0.178 / 0.074 kohm; boot_junc_max_v 1.441 / 1.315 / 1.539; sw_ron_vcm 0.892 kohm at ss_cold (met); sw_path 1.62e-3 (missed, as before) |
| sw_ron, tt / ss_cold / ff_hot (-j 1) | as is (stress map mended: XMB's gate is CK) | boot_on_margin_mv 38.0 / 0.98 / 63.7 (48.4 at -40 C); Ron 0.094 / 0.178 / 0.074 kohm; boot_junc_max_v 1.441 / 1.312 / 1.542; sw_ron_vcm 0.892 kohm (met); sw_path 1.62e-3 (missed, as before) |
| overload_stress, tt / ss_cold / ff_hot | XMD on P | stress_margin_mv 1.65 (met) / -4.99 (missed: XMC of xs1a_cm, G to CT 1.185 V) / 18.63 (met; 56.6 with the cell as is, 2026-12-25); XMC of a booster sets each |
| overload_stress, ss_cold (a clean clone of this revision before the branch, `--out build/signoff/old_ovl_ss_cold`) | as is | stress_margin_mv 19.45 (met; XMPD of xs2b_cm, \|Vds\| 1.1605 V; largest gate-to-channel 1.1356 V) |
| DRC, LVS, PEX of the drawn core (`signoff run signoff/argent_delta_core.toml --only drc,lvs,pex`, after `make layout`) | as is | 13 of 13 each: pass; also with XMD on P (DRC, LVS 13 of 13, the leaf's outline unchanged at 40.36 x 18.25 um) |
| gain_ab on the extracted gain2, ss_cold, nominal (`signoff sim signoff/argent_delta_core.toml gain_ab --corner ss_cold`, after the PEX above) | as is | completed (no stop): gain_a 2.7656, gain_b 2.7583, gain_err_pct 38.10 (row 0.2 %: missed, as on 2026-12-25: the contract's 28 ns R slot does not empty the extracted stage; grounds' differential at RE's fall 23.8 mV); 12.5 min |
| gain_ab, ss_cold, --samples 8 -j 1 | as is | 8 of 8 completed: gain_err_pct 0.0306, 0.0286, 0.0394, 0.0442, 0.0314, 0.0346, 0.0417, 0.0459 (samples 1-8; gain_a 2.0006-2.0010, gain_b 2.0006-2.0009): met, stretch 0.05 % met |
| overload_stress, ff_hot | as is | stress_margin_mv 56.57 (met; -40 C, XMPD of xs2a_cm, \|Vds\| 1.3634 V; 65.76 at 85 C) |
| overload_stress, tt | as is | stress_margin_mv 42.94 (met; -40 C, XMPD of xs1b_cm, \|Vds\| 1.2571 V; 52.55 at 27 C) |
| gain_ab, tt, --samples 8 -j 1 | as is | 8 of 8 completed: gain_err_pct 0.0563-0.0567 (gain_a, gain_b 1.99886-1.99888); sample 2 0.0567 (met; stretch missed, as before) |
| gain_ab, ff_hot, --samples 8 -j 1 | as is | 8 of 8 completed: gain_err_pct 0.0612-0.0623 (met; stretch missed, as before) |

With the cell as it was, every run of the day completed except the nominal ss_cold gain_ab, which
stopped as before: the 24 samples and the rows sw_ron_vcm, boot_stress, boot_junction and
overload_stress (tt, ss_cold, ff_hot) were met, and design review R9 stood. Each sample took about
2 min on one thread with the machine shared (load 10-14). The cell has since changed (next section).

### Design review R9: the fix, sw_boot in Abo and Gray's order (2026-12-26, schematic)

cells/sw_boot.sp now moves P (XMT's gate) with a 22 fF cap_cmim to CKB instead of pulling it down
in 0.2 ns with one device, gates XMB and XMPD by G (CBOT rises only once G is up; P held at CBOT
at opening), and takes G down over CKB's edge (XMD 0.5u/0.26u); boot capacitor 6.5u (63 fF).
The cause and the trials that failed on the way are in docs/design-notes.md (Simulation, "Stops at
node vcm"). Commands from the branch's root with ROOT=$PWD, one ngspice thread a run, the lock's
fixed seeds; on branch r9-boot.

Stress set (diagnosis only, as in the notes: scratch copies of signoff's own nominal gain_ab deck
at the corner, `.option reltol=1e-3` added, RCM's 100 ohm times 1 + k 1e-12, k = 1-6):

| corner | cell | stops | gain_err_pct of the copies that completed |
|---|---|---|---|
| ss_cold | as it was | 1 of 6 (k = 5 at 9.832 us, R's rise, node vcm) | 0.0299-0.0320 |
| ss_cold | this cell | 0 of 6 | 0.0023-0.0025 |
| tt | as it was | 1 of 6 (k = 3 at 9.051 us, R's rise, node vcm) | 0.0573-0.0574 |
| tt | this cell | 0 of 6 | 0.0562-0.0563 |

(The deck's own tolerances read 0.0278 % at ss_cold, below: with reltol 1e-3 the figure moves by a
few hundredths of a per cent, so the stress set counts stops and is not a gain figure.)

| run | result |
|---|---|
| gain_ab, tt / ss_cold / ff_hot, --samples 0 -j 3 | all three completed: gain_err_pct 0.0580 / 0.0278 / 0.0644 (gain_a = gain_b 1.9988 / 2.0006 / 1.9987; the cell as it was: 0.0565 / stopped at 10.61 us / 0.0618); ss_cold settle ph1 U / grounds 6.6e-4 / 5.6e-4, ph2 2.1e-4 / 2.3e-4; grounds' differential at RE's fall 0.093 / 0.269 / 0.057 mV |
| model, ss_cold (`signoff sim signoff/argent_delta.toml model --corner ss_cold`) | completed: sndr_db 79.57 (row sndr, 76: met; stretch 80: missed), gain_err_pct 0.0278, a0_i1_db 77.49, a0_i2_db 65.96, vn_uv 9.96 (at -40 C), dc_mean_model 0.25012 |
| model, tt and ff_hot (the same command a corner) | sndr_db 78.80 / 77.32 (met; stretch missed; 78.73 / 77.50 with the cell as it was), gain_err_pct 0.0580 / 0.0645, dc_mean_model 0.24988 / 0.24976; the other figures as before (a0s, comp offset, vn: blocks not touched) |
| gain_ab, ss_cold, --samples 8 -j 2 | 8 of 8 completed: gain_err_pct 0.0242, 0.0259, 0.0273, 0.0334, 0.0202, 0.0281, 0.0322, 0.0272 (samples 1-8; gain_a 2.0004-2.0007, gain_b 2.0004-2.0007; held-D 0.027-0.043): row (0.2 %) and stretch (0.05 %) met; the cell as it was: 0.0286-0.0459 |
| gain_ab, tt and ff_hot, --samples 8 -j 2 | 8 of 8 completed at each: tt gain_err_pct 0.0578-0.0581 (gain_a, gain_b 1.99883-1.99885; the cell as it was: 0.0563-0.0567), ff_hot 0.0636-0.0647 (1.99869-1.99876; was 0.0612-0.0623): row met in every sample, stretch missed at both, as before; so 24 of 24 samples complete |
| sw_ron, tt / ss_cold / ff_hot -j 3 | boot_on_margin_mv 53.9 / 61.2 / 41.6 (53.6 at 1.32 V, -40 C; the cell as it was: 38.0 / 0.98 / 63.7, 48.4): boot_stress met; boot_junc_max_v (the gate's highest level) 1.456 / 1.359 / 1.523 (1.548 at -40 C; was 1.441 / 1.312 / 1.542): boot_junction met; Ron 0.106 / 0.170 / 0.089 kohm (was 0.094 / 0.178 / 0.074), G - A 0.755 / 0.727 / 0.757 V, gate at 90 % 0.80 / 1.60 / 0.55 ns after CK's rise; charge left on 1 pF at opening -15.5 / -13.1 / -17.5 fC; sw_ron_vcm 0.892 kohm at ss_cold (met, not the booster); sw_path 1.62e-3 at ss_cold (missed, as before: gain2's phase-1 feedback path; the R-slot path with this Ron 2.23 ns against 2.8) |
| overload_stress, ff_hot | stress_margin_mv 23.60 (met; -40 C, XMC of xs2a_cm, gate-to-channel 1.3964 V: G about 76 mV below ground for an instant with VDD on XMC's source; 37.21 at 85 C, the same device), n_mos 128; the cell as it was: 56.57 |
| overload_stress, ss_cold / tt | stress_margin_mv 25.67 (met; XMG of xs1a_cm, gate-to-channel 1.1543 V: V1B 74 mV above VDD for an instant, likeliest cause (not isolated by a run) the four 22 fF capacitors from P on that line; the cell as it was: 19.45) / 22.18 (met; -40 C, XMC of xs2a_cm, 1.2778 V, G an instant below ground; 26.91 at 27 C; was 42.94) |
| DRC, LVS of the drawn core (`make layout`, then `signoff run signoff/argent_delta_core.toml --only drc,lvs`) | 13 of 13 each: pass; the leaf sw_boot 53.17 x 17.25 um (was 40.36 x 18.25), gain2 612.39 x 468.80 um |

| stab_g2, tt / ss_cold / ff_hot -j 1 (kboot from sw_ron's G - A above: 0.629 / 0.673 / 0.573) | pm_ota_deg 76.30 / 73.94 / 74.27, pm_cmfb_deg 71.57 / 72.92 / 69.41 (met; 76.1 / 72.4 / 74.0 and 71.6 / 73.0 / 69.4 on 2026-12-24), phase-1 82.26 / 88.71 / 79.54 and 72.17 / 70.51 / 69.75, a0_db 77.77 / 79.93 / 76.23 |

| PEX of the drawn core, then gain_ab on the extracted gain2, tt / ss_cold / ff_hot -j 3 (`signoff run signoff/argent_delta_core.toml --only drc,lvs,pex`, `signoff sim signoff/argent_delta_core.toml gain_ab --corner tt,ss_cold,ff_hot -j 3`) | all three completed (no stop); gain_err_pct 0.0658 / 1.193 / 0.0699 (gain_a 1.99876 / 2.02389 / 1.99868; row 0.2 %: met at tt and ff_hot, missed at ss_cold, as before: the grounds' differential at RE's fall up to 3.39 mV, against 23.8 mV and 38.10 % with the cell as it was on 2026-12-25: the contract's 28 ns R slot still does not empty the extracted stage at ss_cold); about 11 min for the three at once |

Not run with this cell: the extracted stab_g2 of the core configuration, adc_dc (row agree) and
the crossings.

### gain_ab (nominal, --samples 0)

| corner | VDD | result |
|---|---|---|
| tt | from the source | gain_a 1.99793, gain_b 1.99794, gain_err_pct 0.103 (row 0.2: met nominally), held-D 0.104 %, grounds' differential at RE's fall 0.13 mV, VICM 0.360 V with 32 mV of ripple over the read cycles, vgcm_step -1.07 mV; about 17 min |
| tt, ss_cold, ff_hot | through 0.5 ohm, 200 pF | stopped with "timestep too small" at node vdd at 14.3, 2.95 and 6.84 us |

CI's run of commit 741d865 (`.ci/run`, gain_ab with 8 fixed-seed mismatch samples a corner, VDD from
the source; the circuit is that of the final commit):

| corner | gain_err_pct over the samples | row (0.2 %) |
|---|---|---|
| tt | 0.098 to 0.111 (7 samples; sample 8 stopped with "timestep too small" at node vcm, 19.5 us) | met in every completed sample |
| ss_cold | 0.34 to 0.92 (7 samples; sample 5 stopped at node vcm, 12.3 us); sample 1: gain_a 1.98755, gain_b 1.98757, grounds' differential 0.17 mV | missed |
| ff_hot | 0.100 to 0.111 (8 samples) | met |

At ss_cold both cycles read equally low, so the error is not the capacitors' mismatch; the likeliest
cause (not yet isolated) is settling: gain2's phase-1 paths and ota_g2's GBW at ss_cold are short of
their budgets (sw_path, stab_g2 ugf_mhz).

An earlier run of the new bench (8 samples at tt, old switches and plain OTA, unbuffered VICM) read
+0.94 to +1.50 %: the R slot's memory (docs/design-notes.md, gain stage, attempt 3).

### gain_ab with mismatch, after ota_g2's reset switch (8 samples a corner)

`signoff sim signoff/argent_delta.toml gain_ab --corner ss_cold,ff_hot -j 4` on commit c134cc0 (ota_g2 with
1.64 pF Miller capacitors and its reset switch; VDD from the source), 2026-12-24, schematic, about 20-30
min a sample on one core:

| corner | gain_err_pct over the completed samples | stopped | row (0.2 %) |
|---|---|---|---|
| ss_cold | 0.0093 to 0.0262 (samples 1, 2, 3, 5, 6, 8) | samples 4 and 7: "timestep too small" at node vcm, 2.156 and 5.755 us | met in every completed sample |
| ff_hot | 0.0367 to 0.0417 (samples 1-5, 7, 8) | sample 6: the same, 4.889 us | met in every completed sample |
| tt | 0.0232 to 0.0257 (samples 1-5 of an earlier run, before the drawn leaves lost their wire-load stand-ins; gain_a and gain_b about 1.9995) | samples 6-8 not completed (the run was lost) | met |

Nominal (--samples 0): ss_cold 0.018 %, tt 0.025 % (1.64 pF ota_g2); tt 0.027 % with the 4.5 pF
ota_g2 (1307 s). The stretch goal of 0.05 % is met by every completed sample. The stops are the
simulator's (signoff-notes' Newton divergence at a clock edge); the row was then pending with a 'tool:'
reason. The samples of the 4.5 pF ota_g2 are CI's run below, where ss_cold misses.

### gain_ab with mismatch, the 4.5 pF ota_g2 (CI's run of commit 9bc2ee7, 8 samples a corner)

| corner | gain_err_pct of the samples that completed | stopped ("timestep too small", node vcm) |
|---|---|---|
| tt | 0.0252-0.0303 (samples 2, 3, 5-8) | samples 1 (at its operating point) and 4 |
| ss_cold | 0.0236-0.2360 (1-5, 7, 8): 0.147, 0.135, 0.136, 0.236, 0.127, 0.024, 0.191 | sample 6 |
| ff_hot | 0.0369-0.0418 (1-4, 6-8) | sample 5 |

ss_cold sample 4 misses the row (0.2 %); with the 1.64 pF ota_g2 the same seeds read 0.009-0.026 %
at ss_cold. Pending (gain_err; docs/design-notes.md).

CI's run of commit 7e4a397 (the 56-cycle deck, 2026-12-24): tt 0.0253-0.0303 (samples 2, 3, 5-8;
1 and 4 stopped as before), ss_cold 0.147, 0.135, 0.236, 0.127, 0.024, 0.191 (samples 1, 2, 4, 5, 7,
8: the same figures; sample 3 now stops at 21.69 us at node vcm, sample 6 at 8.42 us), ff_hot
0.0369-0.0418 (samples 1-4, 6-8; 5 stopped at 6.06 us). Held-D within 0.002 % of the loop-D figure
in every sample. 11-14 min a sample with the machine full.

### Blocks (schematic)

| bench | figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|---|
| stab_g2 (gain2's switch devices in every network; ota_g2 with 4.5 pF Miller capacitors, commit 6b6d1d8, 2026-12-24) | pm_ota_deg, pm_cmfb_deg (amplify phase) | 76.1, 71.6 | 72.4, 73.0 | 74.0, 69.4 | >= 60, >= 55 |
| stab_g2 (same run) | pm_ota_ph1_deg, pm_cmfb_ph1_deg | 82.2, 72.1 | 88.6, 70.6 | 79.5, 69.7 | printed |
| stab_g2 (same run) | a0_db | 77.8 | 79.9 | 76.2 | budget 72 dB: met |
| stab_g2 (same run) | fu (MHz), iota_ua | 27.7, 472.6 | 20.0, 282.8 | 35.3, 711.0 | architecture's 30 MHz budget missed at tt and ss_cold; its 350 uA for ota_g2 exceeded (for the noise: docs/design-notes.md) |
| stab_g2 (the 1.64 pF ota_g2, commit 97555dd, same day) | pm_ota_deg, pm_cmfb_deg; a0_db; iota_ua | 75.6, 66.4; 76.9; 327 | 72.8, 69.3; 79.2; 196 | 73.3, 63.0; 75.3; 491 | before the noise revision |
| stab_i1 (ota_i1's pair 480 um2 a side, tail 35 uA; 2026-12-25) | pm_ota_deg, pm_cmfb_deg | 78.5, 90.2 | 81.4, 92.5 | 77.4, 89.5 | met |
| stab_i1 (same run) | ugf_mhz, ugf_ph2_mhz; a0_db; t0_cm_db | 10.58, 12.36; 73.2; 9.7 | 12.10, 17.70; 77.5; 13.8 | 9.25, 10.54; 64.9; 1.3 | budget 60 dB: met |
| stab_i2 (two-stage ota_i2, commit after 6b6d1d8, 2026-12-24) | pm_ota_deg, pm_cmfb_deg; ph2 | 79.1, 95.4; 70.6, 95.5 | 97.7, 98.1; 69.7, 90.6 | 74.5, 93.7; 65.2, 93.2 | met |
| stab_i2 (same run) | a0_db | 65.3 | 66.0 | 61.8 | budget 50: met |
| stab_i2 (the folded-cascode ota_i2, 2026-12-23) | pm_ota_deg, pm_cmfb_deg; a0_db | 89.8, 85.3; 52.1 | 106.8, 96.2; 54.0 | 87.7, 84.7; 47.7 | a0 missed at ff_hot then |
| swing | g2_margin_mv, g2_gain_027_db | 105.8, 76.0 | 75.1, 77.6 | 138.7, 74.1 (separate run) | swing_g2 >= 0 at ss_cold: met |
| swing | i1_margin_mv, i2_margin_mv (folded-cascode ota_i2) | 90.5, 56.5 | 50.8, 29.9 | 134.6, 94.0 | met |
| swing (two-stage ota_i2, 2026-12-24) | i2_margin_mv, i2_a0_db | 166.4, 65.3 | 141.9, 66.0 | 180 (the bench's 450 mV cap), 61.8 | met |
| swing (4.5 pF ota_g2, 2026-12-24) | g2_margin_mv, g2_gain_027_db | 106.3, 76.9 | 75.4, 78.6 | 138.8, 74.9 | met |
| swing (ota_i1's 480 um2 pair and 35 uA tail, ss_cold, 2026-12-25) | g2_margin_mv, i1_margin_mv, i2_margin_mv; i1_a0_db | - | 75.4, 49.9, 141.9; 77.5 | - | met |
| bias_start | t_settle_us | 0.204 | 0.272 | 0.074 | <= 2 |
| bias_start | vicm_v, vicm_settle_us, vicm_recover_mv | 0.360, 1.66, 0.094 | 0.330, 2.06, 0.31 | 0.386, 1.27, 0.099 | project rows vicm_settle <= 6, vicm_recover <= 1 |
| bias_start | ibias_ua (the block's own) | 26.7 | 16.4 | 39.7 | with the three 10 uA outputs 55.9 at tt (budget 60) |
| clk_order (clkgen to the clock contract, commit b8c940e, 2026-12-25) | min_gap_ns, min_gap_tg_ns | 4.99, 4.99 | 6.86, 6.88 | 3.93, 3.83 | project rows >= 3: met |
| clk_order (same runs) | r_width_ns, s1_width_ns, f1_width_ns | 37.5, 152.2, 184.4 | 47.1, 139.6, 179.8 | 30.9, 160.4, 186.8 | project rows clk_r_slot >= 28, clk_phase1 >= 135, clk_phase2 >= 175: met |
| clk_order (same runs) | edge_max_ns | 0.74 | 1.07 | 0.56 | project row clk_edge <= 1.5: met |
| clk_order (the previous clkgen, 2026-12-23) | min_gap_ns; r_width_ns, s1_width_ns, f1_width_ns | 6.86; 50.4, 129.7, 187.7 | 9.60; 72.0, 101.7, 184.5 | 5.47; 39.8, 143.4, 189.2 | phase 1 under the contract's 135 ns at tt and ss_cold |
| comp_res | t_res_pos_ns | 0.60 | 1.12 | 0.42 | <= 10 |
| sw_ron | ron_fb_vcm_kohm (outputs to VCM) | 0.094 | 0.892 | 0.074 | sw_ron_vcm <= 1: met |
| sw_ron (folded-cascode ota_i2, 2026-12-23) | path_max_res (worst charge path) | 3.1e-4 | 1.6e-3 | 3.8e-4 | sw_path <= 4.5e-5: missed (pending) |
| sw_ron (2026-12-25; the OTAs' loop crossovers of this revision, from stab_g2 and stab_i1) | path_max_res | 6.9e-5 (int2 integrating) | 2.26e-3 (gain2 phase-1 feedback) | 7.1e-5 (int1 integrating) | sw_path <= 4.5e-5: missed (pending); the 9.9e-4 read before at ss_cold took the 1.64 pF ota_g2's crossovers |
| sw_ron (2026-12-25, commit b8c940e: each path against the clock contract's minimum slot, 28 / 135 / 175 / 166 ns) | path_max_res | 1.69e-4 (int1 integrating, 166 ns) | 1.62e-3 (gain2 phase-1 feedback, 135 ns) | 1.75e-4 (int1 integrating) | sw_path <= 4.5e-5: missed (pending) |
| sw_ron (2026-12-26: each OTA's loop at the OTA loop contract's minimum, rows fc_*) | path_max_res | 1.77e-4 (int2 phase 1, VR8 TG + top, 166 ns) | 1.67e-3 (the same path, tau 21.4 ns) | 1.82e-4 (int1 phase-1 DAC path) | sw_path <= 4.5e-5: missed (pending). The same paths were the worst in the b8c940e run above (its log: path_i2_d_res 1.62e-3 at ss_cold, 1.69e-4 at tt; path_i1_d_res 1.75e-4 at ff_hot); the labels there and in the pending list named other paths; gain2's worst is its phase-1 feedback path, 3.2e-4 at ss_cold |
| sw_ron | path tau_ns: g2 R / in / fb / fl / v (limit 3.7 / 10.2 / 10.2 / 18.4 / 18.4) | 1.3 / 4.1 / 8.8 / 9.5 / 10.0 | 2.3 / 11.1 / 14.7 / 16.1 / 13.8 | 1.0 / 3.7 / 6.6 / 7.2 / 7.6 | printed |
| sw_ron | path tau_ns: i1 s / d, i2 s / d (limit 18.2 / 18.3) | 9.5 / 17.8, 13.6 / above 18.3 | 15.9 / 17.9, 20.0 / 28.5 | printed in the run log | printed |
| sw_ron | boot_on_margin_mv, boot_junc_max_v | 38.0, 1.44 | 0.98, 1.31 | 63.7, 1.54 | boot_stress >= 0, boot_junction <= 1.6 |
| noise (85 C; `signoff sim`, commit 6c0e9da, 2026-12-25; terms referred through the stage's charge equations as built) | vn_uv | 12.93 | 12.48 | 13.44 | noise_in <= 13: missed at ff_hot (pending) |
| noise (same runs) | ota_g2_th_uv (phase 2, phase 1), ota_i1_th_uv, ota_i2_th_uv | 9.59 (6.51, 7.04), 3.17, 1.59 | 8.99 (6.10, 6.61), 3.04, 1.44 | 10.27 (6.99, 7.52), 3.28, 1.71 | printed, each with its factor to U (phase 2 1, phase 1 2) |
| noise (same runs) | ota_g2_flicker_uv (chopped; unchopped, factor 4 at U), ota_i1_flicker_uv | 1.14 (22.8), 3.70 | 1.18 (23.3), 3.82 | 1.11 (23.7), 3.59 | printed |
| noise (same runs) | kt_g2/i1/i2_uv | 5.13/4.39/1.41 | same | same | printed (gain2: phase 1 2kT/C, the grounds' reset about kT/C, phase 2 at most kT/C) |
| noise (the same cells before ota_i1's change, commit dce3ea9) | vn_uv | 13.53 | 13.10 | 14.04 | missed |

The swing figures at ff_hot are from a separate `signoff sim` run of the same cells on 2026-12-23
(not rerun after the last commit); the rest are the runs named above. sw_ron's paths take the
clock contract's minimum slots (clk_order holds them as rows at every corner); before commit b8c940e
they took measured widths of the previous clkgen (R 36.6 ns, phase 1 101.7 ns). sw_ron's path figures use each corner's Ron and the OTAs'
loop time constants typed in from these stab runs (an earlier cut of the bench took them from the
previous OTAs and read 3.8e-5 at worst: docs/design-notes.md).

### The integrators to the charge-path rule (branch sw-path, 2026-12-26, schematic)

ota_i2 (tail 22 units, output sources 18, Rz 70 squares), ota_i1 (tail 28 units, sinks 20), int2's
VR8 TGs 12 fingers, sampling TGs 6, tops 6u, int1's DAC devices 12u / 6u and top 8u, clkgen's DAC
lines through inv_8 / inv_4; stab_i1 and stab_i2 take IB at bias's band low end (9.0 / 5.2 / 13.8 uA),
so their crossovers, and the contract rows fc_i1_* and fc_i2_* set from them, are the circuit's
slowest (docs/design-notes.md, Integrator amplifiers). Runs: `signoff sim signoff/argent_delta.toml
BENCH --corner ...` on this branch, one thread each.

| bench | figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|---|
| stab_i2 | pm_ota_deg, pm_cmfb_deg | 78.8, 107.6 | 78.2, 105.8 | 78.6, 109.1 | met (>= 60, >= 55) |
| stab_i2 | pm_ota_ph2_deg, pm_cmfb_ph2_deg; a0_db | 68.1, 97.5; 62.6 | 71.1, 86.3; 64.8 | 61.4, 98.1; 58.1 | printed; a0 budget 50 |
| stab_i2 | ugf_mhz (fc_i2_int_*: 17.5 / 12.6 / 22.3) | 17.54 | 12.69 | 22.33 | met |
| stab_i2, the cells before (same bench, IB at the band's low end) | ugf_mhz; pm_ota_deg | 8.44; 77.4 | 6.11; 80.1 | 11.16; 78.3 | (10.99 at ss_cold with 10 uA) |
| stab_i1 | pm_ota_deg, pm_cmfb_deg | 74.0, 90.9 | 75.3, 91.4 | 72.7, 90.9 | met (>= 60, >= 55) |
| stab_i1 | pm_ota_ph2_deg, pm_cmfb_ph2_deg; a0_db; t0_cm_db | 72.2, 88.2; 71.2; 4.5 | 76.0, 86.1; 74.3; 12.0 | 70.6, 88.8; 67.9; -2.5 | printed; a0 budget 60 |
| stab_i1 | ugf_mhz, ugf_ph2_mhz (fc_i1_int_*: 13.9 / 11.3 / 16.6; fc_i1_hold_*: 15.8 / 14.3 / 18.3) | 13.98, 15.86 | 11.32, 14.39 | 16.61, 18.33 | met |
| stab_i1, the cells before (same bench) | ugf_mhz, ugf_ph2_mhz | 9.86, 11.53 | 7.90, 11.05 | 11.96, 13.54 | (12.10, 17.70 at ss_cold with 10 uA) |
| sw_ron | path tau_ns / residue: i1_s (175 ns) | 11.45 / 2.3e-7 | 18.81 / 9.1e-5 | 8.94 / 3.2e-9 | ota_g2 drives it: missed at ss_cold |
| sw_ron | i1_d (166 ns) | 12.47 / 1.7e-6 | 15.74 / 2.6e-5 | 10.34 / 1.1e-7 | meets the rule |
| sw_ron | i2_s (175 ns) | 10.61 / 6.9e-8 | 16.82 / 3.0e-5 | 8.99 / 3.5e-9 | meets the rule |
| sw_ron | i2_d (166 ns) | 9.49 / 2.5e-8 | 14.71 / 1.3e-5 | 7.38 / 1.7e-10 | meets the rule |
| sw_ron | g2 fb / fl / v residue (135 / 175 / 175 ns) | 3.1e-6 / 2.5e-7 / 4.7e-7 | 3.2e-4 / 1.0e-4 / 2.9e-5 | 7.7e-8 / 3.5e-9 / 9.9e-9 | gain2's, unchanged |
| sw_ron | path_max_res (sw_path <= 4.5e-5) | 3.07e-6 | 3.22e-4 (g2_fb) | 1.07e-7 | met at tt and ff_hot, missed at ss_cold on gain2's paths and int1's sampling path |
| sw_ron, the cells before (the old contract: stab benches at 10 uA) | i1_d, i2_s, i2_d residue | 9.3e-5, 5.2e-6, 1.8e-4 | 8.0e-5, 2.8e-4, 1.7e-3 | 1.8e-4, 1.8e-5, 1.8e-4 | |
| clk_order | edge_max_ns; tedge_dp_ns; min_gap_ns, min_gap_tg_ns | 0.76; 0.24; 4.99, 4.99 | 1.09; 0.33; 6.86, 6.87 | 0.57; 0.18; 3.93, 3.88 | met (DP's edge 2.04 ns at ss_cold with the wide switches on the NOR3 alone) |
| clk_order | r_width_ns, s1_width_ns, f1_width_ns | 37.5, 152.1, 184.4 | 47.1, 139.4, 179.8 | 30.9, 160.3, 186.8 | met |
| stab_g2 (int1's wider DAC devices and top in its load) | pm_ota_deg, pm_cmfb_deg; fd2, fd1 (MHz) | 76.3, 71.6; 14.52, 15.74 | 73.9, 72.9; 10.63, 12.08 | 74.2, 69.4; 18.48, 20.16 | met; fc_g2_* met |
| swing (IB 10 uA) | g2 / i1 / i2 margin_mv; i2_a0_db | - | 75.4 / 49.3 / 100.3; 62.6 | - | met (i2 141.9 before) |
| noise (85 C) | vn_uv | 12.79 | 12.32 | 13.33 | noise_in missed at ff_hot (12.93 / 12.48 / 13.45 before, rerun the same day) |
| noise (same runs) | ota_i1_th_uv, ota_i1_flicker_uv, ota_i2_th_uv, sw_i1_uv, sw_i2_uv | 3.18, 3.11, 1.73, 2.72, 0.45 | 3.03, 3.18, 1.59, 2.56, 0.47 | 3.30, 3.04, 1.85, 2.90, 0.46 | before: 3.17, 3.70, 1.59, 2.74, 0.51 at tt; 3.28, 3.59, 1.71, 2.92, 0.52 at ff_hot |
| pd_current | ipd_ua (VDD clock high / low) | - | - | 3.10 (2.63 / 2.51) | idd_pd met (2.97 before; above the architecture's 3 uA plan) |
| scratch .op in the stab networks, IB 10 uA | ota_i1, ota_i2 supply (uA) | 113.9, 68.9 | 110.8, 62.0 | 115.2, 73.6 | 75.6, 28.3 at tt before: about 79 uA more, adc_dc not run |
| model (block decks at the corner, then the model) | sndr_db; a0_i1_db, a0_i2_db; gain_err_pct (its nominal gain_ab, int1's wider DAC devices in the load) | 78.92; 71.2, 62.6; 0.0580 | 79.28; 74.3, 64.8; 0.0278 | 77.73; 67.9, 58.1; 0.0645 | sndr met (78.80 / 79.57 / 77.32 before); stretch missed |
| model on a copy with fault_circuit_model (the patch rebased on this ota_i1) | sndr_db; vn_uv; a0_i1_db | 73.79; 22.77; 55.3 | - | - | the fault is caught (row sndr missed) |
| gain_ab, --samples 8 -j 2 (int1's wider DAC devices and top in its load) | gain_err_pct, samples 1-8 | 0.0577-0.0581 | 0.0241, 0.0259, 0.0273, 0.0334, 0.0202, 0.0281, 0.0322, 0.0272 | 0.0635-0.0647 | gain_err met, 24 of 24 complete; stretch missed at tt and ff_hot (the same to three digits as design review R9's run) |

Not run on this branch: adc_dc (idd_active: 627 uA at tt before, about 706 uA estimated from the
OTAs' own currents), bias_start (bias unchanged; its IB loads are the OTAs' unchanged IB diodes),
overload_stress (gain2 unchanged).

### stab_g2 at bias's band low end (2026-12-27, schematic)

`ROOT=$PWD signoff sim signoff/argent_delta.toml stab_g2 --corner tt,ss_cold,ff_hot` on commit
a506a93's cells with the new deck (IB a bench sink at the band's low end, VICM at its band's high end
through 2 kohm and 20 pF; docs/design-notes.md, Integrator amplifiers). Against it, the same bench
with bias blocks in the deck at nominal matching, from CI's run of a506a93:

| figure | tt | ss_cold | ff_hot | bias blocks, nominal (tt / ss_cold / ff_hot) | row |
|---|---|---|---|---|---|
| IB; VICM | 9.0 uA; 0.400 V | 5.2 uA; 0.370 V | 13.8 uA; 0.430 V | 9.75 / 5.90 / 14.58 uA (bias_start, nominal); 0.360 / 0.329 / 0.386 V | - |
| pm_ota_deg / pm_cmfb_deg | 74.63 / 70.94 | 71.64 / 71.84 | 73.18 / 69.05 | 76.27 / 71.56, 73.93 / 72.91, 74.25 / 69.40 | pm_ota_g2, pm_cmfb_g2: met |
| pm_ota_ph1_deg / pm_cmfb_ph1_deg | 80.53 / 71.41 | 85.31 / 69.14 | 78.46 / 69.27 | 82.26 / 72.17, 88.71 / 70.51, 79.54 / 69.75 | printed |
| fd2 (amplify), fd1 (phase 1), MHz | 13.49, 14.57 | 9.51, 10.63 | 17.60, 19.14 | 14.52, 15.74; 10.63, 12.08; 18.48, 20.16 | fc_g2_*: missed at every corner (pending) |
| a0_db; a0_027_db | 77.81; 77.04 | 79.98; 79.34 | 76.24; 75.32 | 77.77; 76.95, 79.93; 79.24, 76.23; 75.26 | - |
| iota_ua; ugf_mhz | 436.2; 25.20 | 249.0; 17.45 | 673.0; 33.10 | 472.6; 27.65, 282.8; 20.07, 711.0; 35.22 | - |

A scratch copy at the band's high end (10.9 / 6.9 / 15.8 uA, with the same nodeset) read pm_ota_deg
78.76 / 77.30 / 75.88 and pm_cmfb_deg 72.53 / 74.24 / 70.00: higher margins than the low end at all
three corners.

### IBG2 at 1.1 times the core device's width: ota_g2 on the loop contract (2026-12-27, fifth session)

bias's IBG2 copies at 1.1 times the core device's width (cells/bias.sp; docs/design-notes.md, Bias
and gain-stage amplifier). `ROOT=$PWD signoff sim signoff/argent_delta.toml BENCH --corner
tt,ss_cold,ff_hot` in the working tree, schematic, one thread a run:

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| bias_start ib_g2_ua, nominal and 8 samples (uA) | 10.25-11.85 | 6.08-7.56 | 15.50-17.21 | ib_g2_*: band 10.2-11.9 / 6.0-7.6 / 15.5-17.3 (was 9.0-10.9 / 5.2-6.9 / 13.8-15.8) |
| stab_g2 at the band's low end: fd2, fd1 (MHz) | 15.15, 16.48 | 10.76, 12.28 | 19.59, 21.47 | fc_g2_amp_*, fc_g2_ph1_*: met (14.5 / 10.6 / 18.4; 15.7 / 12.0 / 20.1) |
| pm_ota_deg / pm_cmfb_deg | 77.30 / 71.97 | 74.39 / 73.03 | 75.50 / 69.87 | pm_ota_g2, pm_cmfb_g2: met |
| pm_ota_ph1_deg / pm_cmfb_ph1_deg | 83.30 / 72.56 | 89.15 / 70.58 | 80.78 / 70.23 | printed |
| iota_ua | 494.0 | 287.2 | 755.2 | - |
| gain_ab gain_err_pct, samples 1-8 | 0.0566-0.0568 | 0.0135-0.0203 | 0.0630-0.0643 | gain_err: met, 24 of 24 complete; stretch (0.05) missed at tt and ff_hot |
| noise vn_uv at 85 C | 12.93 | 12.43 | 13.50 | noise_in: missed at ff_hot (13.33 before) |
| model sndr_db | 78.54 | 79.53 | 77.37 | sndr: met (78.92 / 79.28 / 77.73 before); stretch missed |

With 1.175 times the width a first cut read ib_g2_ua 11.04-12.76 / 6.61-8.20 / 16.61-18.44 (about
1.20 times the current), which would have put idd_active at about 800 uA at tt. Not run here:
adc_dc (idd_active: about 706 + 52 = 758 uA at tt estimated from iota_ua at bias's nominal IBG2),
the drawn core's configuration, sw_ron (unchanged: it takes the contract's minimums), swing (its
own 10 uA sink), clk_order, comp.

## The ideal model (model_ideal; from the model, not from transistors)

`ROOT=$PWD signoff sim signoff/argent_delta.toml model_ideal --corner tt` (the bench is
`python3 -m model.ideal`, no corners), 2026-12-26, branch ideal: 4 s on one core. Every figure here
is computed by model/loop.py and model/stage.py (numpy); no circuit is simulated.

| figure | value | row |
|---|---|---|
| sqnr_slope_db (least squares over OSR 32, 64, 128, 256) | 15.052 dB/octave (55.01, 69.92, 84.90, 100.19 dB) | sqnr_slope (>= 15) met |
| sqnr_db at OSR 128, -6 dBFS | 84.90 dB | (architecture: 85) |
| the slope of one record alone, over the 63 tone bins | 14.48 to 15.64 dB/octave | (why the figure averages: design notes) |
| x1 peak, 0.95 FS sine / x2 peak, 0.8 FS sine | 0.207 / 0.822 | (architecture: <= 0.26 / <= 0.9) |
| quad_err at s / 2s, s = +1 % (cp 0.13) | -8.175e-07 / -3.298e-06 | quad_pos: ratio 4.034 met |
| quad_err at s / 2s, s = -1 % | -8.039e-07 / -3.189e-06 | quad_neg: ratio 3.967 met |
| flip_err at s / 2s, s = +1 % | 1.0782e-02 / 2.1733e-02 | flip_linear: ratio 2.016 met |
| quad_err, the same draw with cpa = cpb = 0.13, at s / 2s | 1.91e-14 / 1.23e-12 (double rounding at 2: 4.4e-16) | - |

Loop: the architecture's equations (sgn(0) = +1, zero initial states), 65536-point records of a
0.5-amplitude sine on an odd bin, periodic Hann window (signal in the tone's three bins; noise and
distortion in bins 2 to n/(2 OSR) inclusive, bins 0-1 left to DC). The slope and the SQNRs above
take the in-band noise power averaged over one record on each odd bin from 3 to 127 (63 records,
all that fit OSR 256's band); 15.05 dB/octave is the 50 log10 2 of a second-order NTF, so the row's
margin is 0.05 dB/octave.

Stages: floating grounds, ideal OTA, one draw (numpy default_rng, seed 1) of six standard-normal
relative deviations for c1a, c1b, c2a, c2b, cpa, cpb, scaled by s; unit capacitors 1, each ground's
parasitic 0.13 (ota_g2's input gate, 240u/0.5u a side, plus about 0.1 pF of wiring, against 6 pF).
The compensated stage's averaged error is the grounds' parasitic difference times the capacitor
mismatch: second order, and about 1e-6 at 1 %. With equal parasitics the same draw leaves only the
sixth-order residue (1.9e-14 at 1 %, 64 times that at 2 %), which reaches the rounding floor at
0.5 % (4.4e-16). The plain flip-around stage (the reference's Section II) errs by about e/2 a side.
Checked outside the bench (a scratch script, s = 1 %): over seeds 0-299, quad_ratio_pos and
quad_ratio_neg each fall outside 3.6-4.4 in 7 of 300 draws and the flip ratio outside 1.8-2.2 in
10, where a draw's leading term nearly cancels; the bench holds seed 1 fixed.

Also seen in the ideal loop (not a row): a DC step from zero states is larger than the sine:
x2 peaks at 1.125 for a 0.8 FS DC step (10 samples after the start; 0.625 after 1000 samples) and
at 1.375 for 0.9 FS (the same after 1000 samples), against the architecture's 0.9 up to 0.8 FS; x1 stays at or below 0.241 up to 0.95 FS DC.
With the grounds' parasitic, a phase-2 ground differential reaches U 1 + (c2 + cp)/c1 times
(2.13 with cp 0.13; model/stage.py ground_factors), not 2 as benches/noise.sp takes it.


## The model with block-run parameters (bench model; from the model)

### State clipping at the clip deck's edges (2026-12-27, branch model-clip)

`ROOT=$PWD nice -n 10 signoff sim signoff/argent_delta.toml model --corner C`, tt, ss_cold and
ff_hot one after another (one corner at a time, to keep two ngspice runs; the machine at load about
15 with CI's runs), 2026-12-27, on branch model-clip. Figures from the model with parameters from
schematic block runs at the corner. The bench now runs benches/clip.sp first: ota_i1 + cmfb_i1 and
ota_i2 + cmfb_i2 in int1's and int2's own phase-1 networks, a slow differential charge ramp into
each integrator's virtual grounds (to 0.1 V past either rail in 100 us), and each integrator's
incremental gain g = d(Vod)/dt over its value near the common mode (the fraction of each charge step
that reaches the output, beta A/(1 + beta A)). The edge is the level per side (Vod/2, as the swing
bench's levels) where g first falls to 1/2 (swing's 6.02 dB), the lesser of the two signs: below it
the output takes more than half of every step, past it beta A is under 1 and the output stops
within tens of mV. model/adc.py holds each state within +-L, L = 2 v/vref (X = vref x; the model's
coefficients are the drawn capacitor ratios), in the SNDR records, the mismatch draws and the DC mean.

| figure | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| i1_clip_mv / i2_clip_mv (edge per side; rail at VDD/2) | 566.97 / 565.81 (600) | 514.55 / 516.61 (540) | 616.93 / 592.11 (660) | clip.i1_clip_mv, i2_clip_mv |
| x1_limit / x2_limit (the states held there) | 1.890 / 1.886 | 1.715 / 1.722 | 2.056 / 1.974 | model |
| x1_peak / x2_peak (largest \|x\| in sndr_db's record) | 0.169 / 0.511 | 0.168 / 0.501 | 0.169 / 0.501 | model |
| sndr_db (row sndr >= 76; stretch 80 at tt) | 78.92 (met; stretch missed) | 79.28 (met; stretch missed) | 77.73 (met) | model |
| gain_err_pct | 0.0580 | 0.0278 | 0.0645 | from gain_ab's gains |
| dc_mean_model (+0.25 FS) | 0.24988 | 0.25000 | 0.24976 | model |
| mm_sndr_min_db (8 draws) | 78.92 | 79.27 | 77.73 | model |
| wall time, the bench (without clip, the same hour) | 166 s (156 s) | 158 s (150 s) | 159 s (139 s) | `signoff sim` |

The clipping changes nothing in these figures: sndr_db, gain_err_pct, dc_mean_model and the
mismatch draws read the same as the run without it (the same hour, the same block figures:
78.919 / 79.284 / 77.726 dB, 0.24988 / 0.25000 / 0.24976), because the states of a -6 dBFS tone and
of +0.25 FS stay at a quarter of the limits (|x1| 0.17, |x2| 0.51 against 1.7-2.1), as the ideal
loop's 0.26 and 0.9 up to 0.95 and 0.8 FS (model_ideal) said they would. The integrators follow
their charge to within 23-68 mV of the rails (per side), far beyond the swing bench's edges
(i1_range_mv 170, i2_range_mv 436 at tt, 2026-12-26), which are where each OTA's open-loop gain
is 6.02 dB down, a gain budget, while the closed integrator still follows to within 1/(beta A). The
clip deck took 6 s of ff_hot's run (its files' times) and 7-10 s in scratch runs at each corner; it
runs in the chain of shorter decks, which is the longer of the bench's two ngspice jobs on this
machine (155 s against gain_ab's 133 s at ff_hot), so it adds its own time to the bench. Without
clip ff_hot's run stopped in the model after its block decks (the run was started on the working
tree being changed), so its 139 s lacks the modulator's second or so; its figures above are the
unchanged model's on that run's block logs. The runs above were of the working tree that became
commit 96bf78f (it changed only comments after them); the same command on 96bf78f at tt (02:28 UTC)
read the same figures (sndr_db 78.919, dc_mean_model 0.24988, edges 566.97 / 565.81 mV) in 178.5 s,
clip 9 s of it, at load 14. Tests: tests/test_adc.py, tests/test_loop.py and tests/test_blocks.py
(clipping held at the limit, untouched inputs, the deck's parsed and refused lines); `python3 -m
pytest -q tests`: 221 passed.

### Earlier runs (2026-12-26)

`ROOT=$PWD signoff sim signoff/argent_delta.toml model --corner C`, one corner at a time, 2026-12-26
(second session; three whole-circuit runs on the machine beside it). The bench (`python3 -m
model.bench`) runs six block decks at the corner through signoff's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (model/blocks.py: benches/comp_offset.sp, stab_i1.sp, stab_i2.sp, stab_g2.sp,
noise.sp one after another, gain_ab.sp beside them; nominal matching, schematic cells), then the
modulator of model/adc.py with their figures: SNDR of a -6 dBFS tone on bin 53 of a 65536-point
coherent record (OSR 128, Hann), the OTAs' noise on seed 1 and kT/C on seed 2, and the
triangular-window DC mean at +0.25 FS from reset with the bits of cycles 8-263, noise left out.
The stage's gain in each cycle is gain_ab's chord plus what a draw of gain2's capacitor mismatch
changes through the charge equations (ota_g2's DC gain from stab_g2, each ground's parasitic 0.13
of a capacitor); sndr_db and dc_mean_model take the capacitors at their drawn values, the mm_
figures eight fixed-seed draws (the kit's cap_cmim law on each 998.6 um2 unit: 0.016 % a
capacitor). Every parameter is a schematic block run's figure at that corner. Wall time 127 s at
tt, 151 s at ff_hot, 159 s at ss_cold to gain_ab's stop (before gain_ab ran beside the others: 3
min 11 s at tt).

| figure | tt | ff_hot | ss_cold | from |
|---|---|---|---|---|
| sndr_db (row sndr >= 76; stretch 80 at tt) | 78.50 (met; stretch missed) | 77.74 (met) | not measured: the bench exits non-zero (below) | model |
| sqnr_ideal_db (the same record, ideal modulator) | 84.33 | 84.33 | - | model |
| gain_a / gain_b | 1.99887 / 1.99887 | 1.99876 / 1.99877 | gain_ab stopped | gain_ab.gain_a, gain_b |
| gain_err_pct (100 \|(gain_a + gain_b)/4 - 1\|) | 0.0565 | 0.0618 | - | from gain_ab's gains |
| a0_g2_db; stage_eq_gain (charge equations, that gain, parasitic 0.13) | 77.77; 1.99919 | 76.23; 1.99903 | - | stab_g2.a0; model |
| stage_residue_a / _b (gain_ab less the equations: settling, injection) | -3.21e-4 / -3.21e-4 | -2.74e-4 / -2.64e-4 | - | model |
| mm_gain_err_max_pct / mm_alt_max_pct / mm_sndr_min_db (8 draws) | 0.0565 / 4.2e-7 / 78.47 | 0.0618 / 2.5e-4 / 77.74 | - | model |
| a0_i1_db / a0_i2_db | 73.18 / 65.26 | 64.88 / 61.82 | 77.49 / 65.96 | stab_i1.a0_db, stab_i2.a0_db |
| leak_i1 / leak_i2 (1 - pole) | 1.37e-5 / 1.09e-3 | 3.56e-5 / 1.62e-3 | - | model, from the a0s |
| comp_offset_mv (nominal) | -0.0039 | -0.2514 | -0.0026 | comp_offset.offset_mv |
| stage_offset_mv / stage_offset_dc_mv (chopped to fs/2 / left) | 0.0020 / 0.0011 | -0.0005 / -0.0018 | - | gain_ab.offset_a_mv, offset_b_mv |
| vn_uv at the corner's temperature (estimate from .noise plus kT/C); kt_uv / ota_noise_uv | 11.84 (27 C); 6.32 / 10.02 | 13.45 (85 C); 6.90 / 11.54 | 9.96 (-40 C) | noise.vn_uv, kt_g2_uv, kt_i1_uv, kt_i2_uv |
| dc_mean_model (+0.25 FS; ideal 0.25) | 0.24988 | 0.24988 | - | model |

Capacitor mismatch at the kit's level moves the stage's averaged gain by about 1e-9 (the floating
grounds cancel it to high order, and what is left is a cross term with ota_g2's finite gain), so
the eight draws read the nominal gain error to four digits; mm_alt_max_pct at ff_hot is gain_ab's
own A/B difference (1e-5). The SNDR moved from 78.73 to 78.50 dB at tt and from 77.50 to 77.74 dB
at ff_hot because the noise is now two sequences and the stage's offsets (microvolts at nominal
matching) enter the loop: another realisation of the same in-band power. gain_ab's offsets with
the lock's 8 mismatch samples at tt (`signoff sim ... gain_ab --corner tt`, 2026-12-26, schematic):
offset_a_mv -3.58 to 2.49, offset_b_mv -2.63 to 3.60, each sample's pair opposite within 0.14 mV,
so chopping leaves at most 0.07 mV of a 3.6 mV offset at U.

ss_cold (the sw_boot of that day): the four shorter decks ran (their figures are in the table), and
gain_ab stopped at 10.61 us with "timestep too small" at node vcm, design review R9's stop; the
bench exits 1 and signoff reads sndr as not measured (twice, the same stop). With the fixed sw_boot
(branch r9-boot, the same command, 2026-12-26) the bench completes at ss_cold: sndr_db 79.57 (row
sndr met; stretch 80 missed), gain_a = gain_b = 2.0006, gain_err_pct 0.0278, a0_i1_db 77.49,
a0_i2_db 65.96, comp_offset_mv -0.0026, vn_uv 9.96 (-40 C), dc_mean_model 0.25012 (section
Design review R9: the fix); tt and ff_hot with that sw_boot read 78.80 and 77.32 dB. After the merge
(this model with two noise sequences and the stage's offsets, and that sw_boot; `signoff sim
signoff/argent_delta.toml model --corner tt,ss_cold,ff_hot -j 3`, 2026-12-26, 114 s): sndr_db 78.36 /
79.53 / 77.78 at tt / ss_cold / ff_hot (row sndr met at every corner; stretch missed), gain_err_pct
0.0580 / 0.0278 / 0.0645, dc_mean_model 0.24988 / 0.25000 / 0.24976; ss_cold's gains sit above the
equations' by 1.18e-3 (stage_residue_a/_b, design review R2's unsettled grounds). A scratch run of that ss_cold deck by hand with VICM's 2 kohm and
20 pF written as numbers in place of {ricm} and {cicm} completed: gain_a = gain_b = 2.00069,
gain_err_pct 0.0343 (as the earlier scratch figure in the gain_ab section); the model with it and the
ss_cold figures above reads sndr_db 80.02 and dc_mean_model 0.25012. That is a scratch figure, not
the bench's, and the bench does not rewrite the deck.

What sets the SNDR: the input noise. The same records without noise read 84.33 dB (ideal) and
85.81 dB with ff_hot's gains and leaks; with noise the in-band quantisation noise (6.4 uV at VIN
for this record) and vn add in power. One record's SNDR moves with the noise seed: seeds 1-5 at tt
read 77.77-78.73 dB, seeds 1-8 at ff_hot 76.52-77.90 dB (scratch, the bench's parameters). With the
noise row's 85 C figure at tt (12.93 uV) tt's parameters read 77.94 dB. Tests: tests/test_adc.py
and tests/test_blocks.py (40 cases).

## The sequencer through the stock OpenROAD flow (bench seq_flow; routed layout)

`make seq && ROOT=$PWD signoff sim signoff/argent_delta.toml seq_flow --corner tt` (the bench is
`sh scripts/seq_flow.sh`, no corners), 2026-12-26, branch seqflow: 1 min 42 s for the whole command
(make seq included) on one core, of which the ORFS flow took 100 s (105 s in a run of the script
alone). The flow is OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2, OpenROAD 26Q2, on
flow/seq/config.mk, NUM_CORES 1; its output is in build/seq_flow/ (never committed).

| figure | value | row (limit) |
|---|---|---|
| drc_violations | 0 | seq_route (<= 0): met |
| setup_slack_slow_ns | 194.118 | seq_setup_slow (>= 0): met |
| hold_slack_slow_ns | 0.2917 | seq_hold_slow (>= 0): met |
| setup_slack_fast_ns | 194.775 | seq_setup_fast (>= 0): met |
| hold_slack_fast_ns | 0.1231 | seq_hold_fast (>= 0): met |

- Liberty: the kit's sg13g2_stdcell views ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib,
  revision 0.1.4; the platform's own copies are 0.1.3), the same in the flow (CORNERS = slow fast)
  and in the timing: slow sg13g2_stdcell_slow_1p08V_125C.lib, fast sg13g2_stdcell_fast_1p32V_m40C.lib.
  The specification's range is 1.08-1.32 V, -40 to 85 C; the kit has no slow view at 85 C, so the
  slow corner is 40 C hotter than needed (pessimistic). Synthesis maps to the typical view
  (1.2 V, 25 C).
- Timing: scripts/seq_sta.tcl, one OpenROAD session a corner with that corner's Liberty alone, the
  committed flow/seq/constraint.sdc (set_timing_derate -early 0.95 and -late 1.05 on cells and nets,
  clock and data paths alike), clocks propagated through the built tree, and the flow's SPEF
  (6_final.spef: OpenRCX with the platform's rcx_patterns.rules, one nominal extraction used at
  both corners). Every driver is annotated but clkload0's output, the tree's dummy load, which
  drives no net. check_setup and the slew, capacitance and fanout checks report nothing.
- drc_violations: the detailed router's final report (5_route_drc.rpt, no entry), checked against
  its log's last count ("Number of violations = 0"; one Metal3 spacing violation between CLK and VDD
  stood until the last iteration). No KLayout DRC or LVS is run here (the flow's `make lvs` fails as
  installed).
- Worst paths: setup, past8 to RST (the output delay of half a period leaves 194 ns); hold, sync1 to
  sync2 (0.29 ns slow, 0.12 ns fast). The flow's repair_timing, with 0.1 ns setup and hold margins at
  both corners, found no hold violation after the tree or after global routing and inserted nothing.
- The design: 19 logic cells from synthesis (7 sg13g2_dfrbpq_1, 463 um2), 3 port buffers (sg13g2_buf_1 on EN, RST, VALID),
  a clock tree of 3 sg13g2_buf_2 and one dummy load; die 97.1 x 97.1 um, core 61.4 x 60.5 um at 12 %
  (the platform's grid needs a core over 54 um wide: docs/design-notes.md). Metal2 and Metal3 carry
  all signal wiring (477 um, 143 vias).
- EN starts no timed path (false path: the release is synchronised by sync1 and sync2, and the other
  registers hold while sync2 is low), so no recovery or removal check is reported; RST and VALID
  carry 30 fF and must settle within CLK's high half (output delay 195.3 ns max, 0 min).

## The drawn gain stage (signoff/argent_delta_core.toml)

gain2's core (ota_g2, cmfb_g2, the switches with their boosters, the 16-unit common-centroid
capacitor array with its dummy ring) is drawn by layout/gain2_core.py (`make layout`, the GDS is not
committed; layout/gain2.png is its picture). Runs of `ROOT=$PWD signoff run
signoff/argent_delta_core.toml --only drc,lvs,pex` and `signoff sim` on 2026-12-24, on the drawing of
the 4.5 pF ota_g2 (commit 6b6d1d8) unless said:

| check | result |
|---|---|
| DRC (kit deck, through signoff) | clean on all 13 cells (12 leaves and gain2) |
| LVS | matched on all 13 cells |
| PEX (capacitance only) | extracted all 13; gain2 654.66 um x 468.80 um (306,900 um2; capacitor array 91,525 um2, ota_g2 175.65 x 158.70 um, 27,876 um2); the 1.64 pF ota_g2's drawing was 634.6 x 447.0 um with ota_g2 12,606 um2 |
| extracted wiring (sum of wire capacitance per net, tt) | gain2: outputs OUTP/OUTN 758.2/761.4 fF, grounds G2A/G2B 115.1/115.5 fF; ota_g2: AN/AP 45.2/44.7 fF, FN/FP 63.1/64.0 fF. The 1.64 pF ota_g2's drawing: outputs 740/743 fF, grounds 94.4/94.8 fF, capacitor tops 164-168 fF, bottoms 441-451 fF, VINP/VINN 158 fF |
| caps_ratio (extracted capacitor array, tt, `signoff sim signoff/argent_delta_core.toml caps_ratio`, 2026-12-24) | C1a/C1b/C2a/C2b 6.0222/6.0225/6.0226/6.0231 pF, ratio_err_pct 0.0086 (row cap_ratio <= 0.5 %: met); the tops' wiring 139.0-143.1 fF, pair differences 0.74 and 2.33 fF; the planted layout fault reads 25.0 % (below) |
| stab_g2 on the extracted leaves with the wider-finger switches (`signoff sim signoff/argent_delta_core.toml stab_g2 --corner C`, 2026-12-24) | pm_ota_deg 77.29 / 75.40 / 75.13, pm_cmfb_deg 72.87 / 74.11 / 70.77 at tt / ss_cold / ff_hot (rows >= 60, >= 55: met on the leaves; open in signoff while bias is not drawn) |
| stab_g2 on the extracted leaves, the earlier switch leaves (tt, ss_cold, ff_hot) | pm_ota_deg 76.98 / 73.47 / 74.83, pm_cmfb_deg 72.82 / 74.12 / 70.71 (rows >= 60, >= 55: met on the leaves), a0_db 77.77 / 79.93 / 76.23 (`signoff run` of a scratch copy of argent_delta_core with stab_g2 alone, commit 643fc2c, 2026-12-24); the 1.64 pF ota_g2's at tt: 76.2, 68.0. gain2's top-level wiring is not in this bench (the networks are built from the leaves). signoff leaves the rows open because the deck's bias is not drawn (signoff/pending) |
| gain_ab on the extracted gain2 with the transmission gates as fewer, wider fingers (row gain_err <= 0.2 %, nominal; `signoff sim signoff/argent_delta_core.toml gain_ab --corner C`, 44-cycle deck, 2026-12-24) | tt 0.0373 % (gain_a 1.9993, gain_b 1.9992), ss_cold 0.1134 % (2.0024, 2.0021; grounds' common mode 5.76 mV below VICM), ff_hot 0.0500 % (1.9991, 1.9989): met at the three corners on the extracted gain2 (the row stays open in signoff while clkgen, bias, comp and int1's blocks are undrawn). Extraction: 820 MOS, wiring 5,345 fF, outputs 658 / 661 fF, bottoms 408-418 fF; gain2 599.58 x 468.80 um (281,080 um2); DRC, LVS, PEX pass on all 13 cells. 1,540-1,603 s a corner with 2-8 runs on the machine |
| gain_ab on the extracted gain2, the earlier drawing (43 fingers of 4u / 8u in gain2_tg43; row gain_err <= 0.2 %, nominal) | tt 0.0356 % (gain_a 1.99937, gain_b 1.9992), ff_hot 0.0491 % (1.9991, 1.99893), ss_cold 0.3219 % missed (2.00941, 2.00346; grounds' common mode 9.45 mV below VICM); held-D 0.0356 / 0.0491 / 0.3259 %. A CI run of commit 643fc2c (`.ci/run` on a clean clone, 2026-12-24; its argent_delta_core half completed, and the run was then stopped to put these rows in signoff/pending; the extracted gain2 has 1,372 MOS, one a finger, against the schematic's 128): about 100 min a corner with both configurations sharing 8 cores. Pending (docs/design-notes.md, Layout) |

gain2's top-level wiring as lumped loads (a scratch copy of stab_g2 with 740 fF on each output and
94 fF on each ground added, the figures typed in from the 1.64 pF ota_g2's extraction above; that
ota_g2's schematic leaves, 2026-12-24, not committed): pm_ota_deg 73.6 / 70.8 / 71.2 and pm_cmfb_deg 65.2 / 68.2 / 61.6 at tt /
ss_cold / ff_hot; a0 unchanged; fu 26.5 / 19.6 / 33.4 MHz. The rows hold with the drawn wiring's
load; the committed benches do not carry it (signoff/pending: layout).

### Substrate ties for every part of N+ Activ (rule LU.b, 2026-12-28)

Commit e77917e (layout/gain2_core.py). The measure is tests/test_layout_ties.py's: the N+ Activ
outside NWell less the substrate ties grown by 20 um (a 64-sided polygon inscribed in the circle),
on the GDS that `make layout` writes. On a431559's layout it finds the issue's places: gain2 14
parts (10 NMOS switch leaves' finger tops, 4 in ota_g2's row A), gain2_ns24 1, gain2_ns48 1,
ota_g2 4; the kit's deck (run_drc.py --table=latchup on each of the 13 cells) found none. On
e77917e: none in the 13 cells. The same measure at 14 um finds none in ota_g2, gain2_ns24 and
gain2_ns48; at 18.5 um it finds only parts of sw_boot's leaf (also in gain2's four bottoms' rows),
none at 19 um.

`ROOT=$PWD signoff run -j 6 signoff/argent_delta_core.toml` on e77917e (2026-12-28, 563 s for the
benches): DRC, LVS and PEX 13 of 13; SIGNOFF PASS. Extracted, nominal matching, at tt / ss_cold /
ff_hot: gain_err 0.0655 / 0.0270 / 0.0690 % (CI's run of e27275c: 0.0655 / 0.0271 / 0.0690);
stab_g2 on the extracted leaves pm_ota 78.04 / 74.74 / 76.34 deg (78.08 / 74.77 / 76.38), pm_cmfb
73.24 / 74.17 / 71.21 deg (73.26 / 74.18 / 71.23), fd2 14.85 / 10.54 / 19.19 MHz (14.86 / 10.54 /
19.19; ss_cold stays under the contract's 10.6, signoff/pending: layout); cap_ratio 0.0078-0.0095 %.
ota_g2 186.25 x 158.70 um (was 175.65 x 158.70), gain2 610.65 x 486.80 um (unchanged), ota_g2's
wiring 949.2 fF, gain2's 5,436.6 fF.

### The reset path on the extracted gain2 (2026-12-27, branch core-reset)

Row gain_err on the extracted gain2 at ss_cold, missed at 1.193 % with design review R9's sw_boot
(below, R9's fix). Cause and attempts in docs/design-notes.md (Layout of gain2). Commands from the
branch's root with ROOT=$PWD, after `make layout` and `signoff run signoff/argent_delta_core.toml
--only drc,lvs,pex` (13 of 13 pass each time); one ngspice thread a run, nominal matching.

Diagnosis (scratch copies of the deck `signoff sim signoff/argent_delta_core.toml gain_ab --corner
ss_cold` writes, cut to 10 cycles with every node saved; cycle 8, an A cycle at +0.9 FS; the
schematic copy takes cells/gain2.sp and its leaves in place of the extraction):

| netlist | grounds' differential at RE's fall, cycles 5-9 (mV; 1 ns before / 1.5 ns after) | falling bottom from VCM at 12 / 16 / 20 ns into the R slot (mV) | booster G at 90 % after R's 50 % point (ns); P's lowest (V) | Ron read 16-20 ns into the slot (drop over the capacitor's current; the two sides of pair 2): sw_boot, T, RE (ohm) |
|---|---|---|---|---|
| schematic gain2 | 0.02-0.03 / 0.13-0.19 | 5.8 / 1.1 / 0.2 | 2.3; 0.17 | 202-205 / 111-125, 107-109 / 98-104, 66-77 / 97-103 |
| extracted, as drawn (fingers of 4.5u, 6u, 6u) | 0.96-1.42 / 3.16-4.93 | 59 / 18 / 5.3 | 4.8; 0.45 | 316-343 / 209-210, 150-154 / 161-170, 83-92 / 130-145 |
| the same extraction, the three switches' fingers merged into the schematic's single devices (scratch netlist edit) | 0.07-0.10 / 0.27-0.42 | 20 / 3.4 / 0.6 | 4.7; 0.45 | 200-203 / -, 106-107 / -, 57-69 / - (one side read) |
| extracted, attempt 2 (T, RE fingers of 24u; XMS 2 x 9u) | 0.36-0.59 / 1.32-2.26 | 65 / 15 / 3.4 | 5.9; 0.47 | 266-293 / 183-186, 109-110 / 111-117, 57-64 / 102-111 |

Ron times W of one sg13_lv_nmos finger at 10 mV, Vgs 0.71 V (0.73 V at VCM with the boosted gate
gives 2-3 % less), scratch .op, by finger width 3 / 4.5 / 6 / 9 / 12 / 18 / 24 / 48 um (model):
ss -40 C 4809 / 4350 / 4044 / 3645 / 3397 / 3091 / 2899 / 2531 ohm um; tt 27 C 1874 / 1767 / 1694 /
1596 / 1532 / 1452 / 1400 / 1294; ff 85 C 1246 / 1201 / 1170 / 1128 / 1101 / 1067 / 1044 / 997.

| run (extracted gain2, `signoff sim signoff/argent_delta_core.toml BENCH --corner C`) | drawing | result |
|---|---|---|
| gain_ab, ss_cold | attempt 2 | gain_err_pct 0.451 (row 0.2 %: missed), gain_a 2.0091, gain_b 2.0090, gnd_diff_re_mv 1.56 |
| stab_g2, tt / ss_cold / ff_hot (-j 1) | attempt 2 | pm_ota_deg 77.27 / 74.71 / 75.28, pm_cmfb_deg 72.86 / 74.08 / 70.76 (met) |
| gain_ab, ss_cold / tt / ff_hot (-j 2) | attempt 3 (taken) | gain_err_pct 0.0670 / 0.0665 / 0.0694 (row 0.2 %: met at the three corners), gain_a 2.00135 / 1.99874 / 1.99869, gain_b 2.00133 / 1.9986 / 1.99853, gnd_diff_re_mv 0.343 / 0.055 / 0.032; ss_cold settle ph1 U / grounds 7.1e-4 / 6.0e-4, ph2 2.5e-4 / 2.5e-4; before (R9's run): 1.193 / 0.0658 / 0.0699 % |
| stab_g2, tt / ss_cold / ff_hot (-j 2; a scratch clone of commit 77405b6, `make layout` there) | before (R9's sw_boot, fingers of 4.5u / 6u / 6u) | pm_ota_deg 77.52 / 75.25 / 75.45, pm_cmfb_deg 72.87 / 74.11 / 70.77 (met) |
| stab_g2, tt / ss_cold / ff_hot (-j 1) | attempt 3 (taken) | pm_ota_deg 77.06 / 74.33 / 75.13, pm_cmfb_deg 72.85 / 74.07 / 70.75 (rows >= 60, >= 55: met; bias not drawn, so the rows stay open in signoff); vgboot_v 0.755 / 0.727 / 0.756 |

The whole configuration on commit ef05208 (`signoff run signoff/argent_delta_core.toml -j 2`,
2026-12-27, about 35 min on a shared machine): SIGNOFF OPEN; DRC, LVS, PEX 13 of 13; spec 5 of 7
(gain_err 0.0665 / 0.0670 / 0.0694 % at tt / ss_cold / ff_hot, the same figures as above; cap_ratio
0.0086 / 0.0078 / 0.0095 %; open: pm_ota_g2, pm_cmfb_g2, as pending: bias has no layout); faults 1 of
1 (fault_layout fails cap_ratio as planted).

stab_g2 reads pm_ota_deg 0.3-0.9 deg lower with attempt 3 than before (pm_cmfb_deg 0.02-0.04): a
single finger's strips are both full edges, so the grounds (four 24u T and X strips each) and the
bottoms (XMS's B) carry more junction than the shared strips of the fingers before, as the
schematic's devices (as = ad = w x 0.34u) already do.

Attempt 3's drawing: 776 extracted MOS (820 before), wiring 5,424 fF; grounds 117.1 / 117.6 fF
(115.4 / 115.9), outputs 660.9 / 664.1 fF (657.8 / 661.1), booster's P 12.6 fF (13.3), G 10.2 fF
(11.7) (summed per net from the extracted netlist by a scratch script); gain2 610.65 x 486.80 um.
Not run on this drawing: caps_ratio (the capacitor array is not changed), the crossings. The
schematic (cells/gain2.sp, sw_boot.sp) is not changed, so the main configuration's rows are not
rerun.

## The sequencer's logic (seq_sim; RTL and gate-level, Icarus)

`make seq && ROOT=$PWD signoff sim signoff/argent_delta.toml seq_sim --corner tt` (the bench is
`python3 scripts/seq_sim.py`, no corners), 2026-12-26, branch seqsim (commit 61e4f4e's bench): about
1 s on one core. Icarus Verilog 13 (iverilog -g2012, vvp), zero delay: the RTL is rtl/seq.sv, the
gate level is make seq's Yosys netlist (build/seq/seq_syn.v: 7 sg13g2_dfrbpq_1, 12 logic cells and a tie cell) on the
kit cells' functions without specify blocks (build/seq/cells_func.v) and the kit's sg13g2_udp.v.

| figure | RTL | gate level | summed (row) |
|---|---|---|---|
| checks (RST and VALID against the model) | 1234 | 1234 | - |
| failures | 0 | 0 | 0: seq_failures (<= 0) met |
| unknown_outputs (X or Z from the first EN fall on) | 0 | 0 | 0: seq_unknown (<= 0) met |

The bench (benches/seq_tb.sv) keeps a cycle model of the specification (RST falls on the 10th CLK
rising edge that finds EN high, 2 synchroniser edges and 8; VALID on the 18th; EN low resets at
once) and checks a quarter period after each CLK edge, 1 ps after every EN edge and once a period
while the clock is held; past VALID the 3-bit counter must not move. Stimulus at 2.56 MHz: EN low
with the clock running; EN rising at 1 ps after and before a rising edge, 2 ps either side of a
falling edge, 0.1, 0.37, 0.45, 0.6 and 0.8 of a period; a run of 318 cycles past VALID; EN falling
before RST's edge, 1 ps either side of RST's and VALID's edges, between them and past VALID; pulses of
0.3 T (no rising edge), 0.5 and 0.6 T (one edge) and 1.6 T (two edges); the clock held low and high
with EN low, EN rising with the clock held high, EN falling with the clock held high, EN rising and
falling with the clock held low. Not run: EN on a CLK rising edge itself (a zero-delay simulation
cannot say which side a flip-flop takes; the bench places EN 1 ps to either side), cell delays or
timing checks (the kit's specify blocks do not compile in Icarus 13; timing is seq_flow's, not built).

Slips the bench catches on copies of rtl/seq.sv (tests/test_seq_sim.py, RTL view): the count
enabled from the synchroniser's first flip-flop (first failure at edge 9), the count not stopping
(the counter moves past VALID; RST and VALID alone do not show it), EN sampled by the clock (caught
with the clock held), past8 left out of the reset (RST unknown), VALID undriven (every check unknown).

## Planted faults

Each is a patch that signoff applies to a copy (tests/faults/), aimed at a short bench:

| fault | slip | configuration, bench | caught by | figure |
|---|---|---|---|---|
| fault_circuit | ota_g2's zero-nulling resistors XRZ1/XRZ2 taken to the wrong stage-1 outputs (AP and AN swapped) | argent_delta, stab_g2 | spec:pm_ota_g2 | pm_ota_deg 19.66 at tt and 16.91 at ss_cold with stab_g2's IB at bias's band low end (`signoff sim ... stab_g2 --corner tt,ss_cold` on a patched copy, 2026-12-27, schematic); -5.6 at tt and -10.5 at ss_cold with the bias blocks in the deck before |
| fault_logic | the sequencer's count enabled from the synchroniser's first flip-flop (sync1 for sync2), so RST and VALID come one cycle early | argent_delta, seq_sim (build: make seq) | spec:seq_failures | failures 60 (30 RTL, 30 gate level) at tt: caught in `signoff run --only faults -j 1` on a scratch copy whose configuration held only seq_sim and this fault (4 s); in the full configuration the fault's own run read the same 60, while the clean baseline run that `--only faults` starts (the whole spec, adc_dc included) was stopped by hand after 198 s (exit 143: adc_dc alone takes about 100 min), so that run reported both faults as errors |
| fault_circuit_model | ota_i1's input pair without its multiplier (one 8u/2u finger a side instead of 30) | argent_delta, model (the block decks at the corner, then the model) | spec:sndr | sndr_db 73.79 / 75.39 / 72.28 at tt / ss_cold / ff_hot against 78.92 / 79.28 / 77.73 clean (vn_uv 22.77 / 18.11 / 28.14, a0_i1_db 55.3 / 57.4 / 51.6; int1's clip edge 531 / 492 / 561 mV): `ROOT=$PWD signoff sim signoff/argent_delta.toml model --corner tt,ss_cold,ff_hot` on a copy with the patch applied, 2026-12-27, with the clip deck's sweep run on to 1.5 tsw (model, schematic block runs; the clean copy read its figures unchanged, the clip edges to the digit). Before that sweep the copy stopped in benches/clip.sp at ss_cold (CI's run of 77405b6: caught as an error, not by sndr; docs/design-notes.md). Since bias's wider IBG2 copies (commit e27275c) the copy's noise deck did not find its operating point at ss_cold, and CI's run of e27275c read the fault as an error at ss_cold (caught by sndr at tt and ff_hot only); with noise.sp's start at mid-rail (65f8047) the copy reads 73.53 / 75.50 / 71.92 dB against 78.54 / 79.53 / 77.37 clean (vn_uv 18.18 at ss_cold; the same command, 2026-12-27). signoff's own fault run on 65f8047: not run (no CI on it) |
| fault_layout | unit (2,2) of C1a loses its TopVia2, so it drops out of the common centroid | argent_delta_core, caps_ratio (after `make layout`) | spec:cap_ratio | C1a 4.517 pF, ratio error 25.0 % at tt (extracted) |

## gain2's device stress at a 1.2 FS overload (overload_stress, design review N11)

`signoff sim signoff/argent_delta.toml overload_stress --corner ff_hot`, 2026-12-24, schematic: gain2
in the circuit (clkgen, bias, int1 with its comparator) at a held +-1.2 FS input, ff, 1.32 V, the
transient at 85 C and again at -40 C. All 128 MOS of gain2 read (argent/stress.py); a device
counts while its gate-to-source or gate-to-drain voltage (type-signed) is above 0.1 V. Limit VDD +
0.1 = 1.42 V. Wall time 11.7 min for both transients (one thread; 21,984 points at 85 C).

| temperature | largest gate-to-channel | largest \|Vds\| while conducting | margin (held) | last A/B cycles | step cycles |
|---|---|---|---|---|---|
| 85 C | 1.3558 V, XMC of the VCM booster xs1a_cm (gate G at 0.03 V, CT at 1.38 V) | 1.3558 V, XMT of xs1a_cm (G to CT) | 64.2 mV | 64.2 mV | 60.6 mV |
| -40 C | 1.3556 V, XMC of xs1a_cm | 1.3634 V, XMPD of xs1a_cm (P at 1.379 V, CBOT at 0.015 V, V1 rising at 0.52 V) | 56.6 mV (the row) | 56.6 mV | 56.8 mV |

Only the four VCM boosters' devices go past VDD: XMC, XMT, XMPD, XMD, XMG and XMPU at 1.34-1.36 V
at both ends. Every other MOS of gain2 stays within 1.323 V: the static power-down and RST
inverters' devices at the rail, the flip TGs at 1.04-1.14 V gate-to-channel, the top switches at
0.99-1.11 V, the input and feedback TGs at 0.84-0.88 V, ota_g2's output devices at 1.09-1.14 V
|Vds|. The post-processor's figures were recomputed from the run's tables (85 C and -40 C) for XMC and
XMPD of xs1a_cm, an input TG, an RE switch and ota_g2's input and output devices, and agree.

The table above is the 1.64 pF ota_g2's run. With the 4.5 pF ota_g2 and the two-stage ota_i2 (commit
643fc2c, the same command, 2026-12-24, schematic, one thread on a machine shared with CI, about 22
min): stress_margin_mv 56.50 mV at -40 C (stress_vds_max 1.3635 V), 64.27 mV at 85 C (1.3557 V),
step cycles 56.47 / 61.61 mV; 128 MOS read. The row holds. With ota_i1's 480 um2 pair and 35 uA tail
(the same command on a scratch copy with commit 6c0e9da's cell netlists, 2026-12-25, schematic): 56.60 mV at
-40 C (1.3634 V), 64.29 mV at 85 C, step cycles 56.90 / 61.28 mV.
With clkgen cut to the clock contract (commit b8c940e, `signoff sim`, ff_hot, 2026-12-25, schematic):
stress_margin_mv 56.57 mV (-40 C; 65.76 mV at 85 C), 128 MOS read: met.

## Full-scale inputs (make fullscale, outside CI; schematic)

`nice -n 19 sh scripts/fullscale.sh tt` (benches/adc_fs.sp through signoff/cal/fullscale.toml: the
circuit and every bench source of adc_dc, with the input stepped), on commit e27275c's circuit
(bias's wider IBG2 copies), started at 16:34 beside CI's run of that commit, one thread a run. Each
table was decimated by argent.decimator (the product's triangular window of 256 cycles):

| case | input | window | dc_mean (target) | dc_err_pct | t_valid_us | idd_ua | wall time |
|---|---|---|---|---|---|---|---|
| fs_pos | +0.9 FS DC | from VALID | 0.89983 (0.9) | 0.0170 | 6.7326 | 758.0 | 140.5 min (shared with CI) |
| fs_neg | -0.9 FS DC | from VALID | -0.89995 (-0.9) | 0.0048 | 6.7326 | 757.9 | 142.6 min (shared with CI) |
| overload | 1.2 FS from EN low to 16 us, then +0.25 FS | from 19.125 us (eight cycles after the step) | 0.249031 (0.25) | 0.0969 | 6.7326 | 758.6 | 154.4 min (shared with CI) |

- At +-0.9 FS the bitstream mean is within 0.02 % of full scale of ideal (the DC row asks 1 % at
  +0.25 FS), at tt, nominal matching.
- The overload: every bit is +1 from VALID to the step (22 cycles), and for 16 cycles after it,
  while the integrators come back from their clipped states; six -1 bits follow, and then the
  bitstream follows the input (its bits read from the same table). With the window from eight
  cycles after the step, so that its low-weight first cycles hold the last +1 run, the mean is
  within 0.097 % of full scale of +0.25 FS.
- Not run: the other corners, mismatch, and a recovery window other than eight cycles.

## Crossings (make crossings, outside CI; schematic)

### make crossings on commit e27275c (2026-12-27, fifth session; each crossing's own band)

`nice -n 19 sh scripts/crossings.sh 2` in the working tree at commit e27275c (bias's wider IBG2
copies), 17:12-17:28 beside CI's three adc_dc runs and make fullscale, one thread a run, schematic.
The script now runs bias_start with the lock's 8 samples at each crossing first and gives gain_ab
and stab_g2 that crossing's IBG2 low end and VICM high end, stab_i1 and stab_i2 their IB low ends
(rounded down to 0.1 uA, VICM up to 0.01 V):

| | ss_cold, 85 C | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| band: IBG2 / IBI1 / IBI2 low ends (uA), VICM high end (V) | 9.8 / 8.8 / 8.8, 0.28 | 13.7 / 12.4 / 12.4, 0.28 | 7.7 / 6.8 / 6.8, 0.35 | 12.3 / 11.1 / 11.1, 0.45 |
| bias_start (us, <= 2) / vicm_settle (us, <= 6) / vicm_recover (mV, <= 1) | 0.136 / 4.01 / 0.523 | 0.133 / 3.62 / 0.148 | 0.222 / 1.27 / 0.109 | 0.183 / 1.66 / 0.081 |
| clk_gap / clk_gap_tg (ns) | 6.34 / 6.37 | 4.16 / 4.16 | 4.99 / 4.94 | 5.43 / 5.29 |
| clk_r_slot / clk_phase1 / clk_phase2 / clk_edge (ns) | 46.5 / 140.6 / 180.5 / 1.18 | 30.6 / 159.6 / 186.1 / 0.72 | 32.5 / 155.7 / 183.5 / 0.96 | 45.4 / 144.5 / 183.6 / 0.66 |
| comp_resolve (ns) | 0.97 | 0.58 | 1.11 | 0.42 |
| stab_g2 pm_ota_g2 / pm_cmfb_g2 (deg); fd2, fd1 (MHz) | 75.4 / 71.1; 11.12, 12.01 | 72.6 / 68.7; 17.09, 18.53 | 69.2 / 70.1; 14.99, 17.38 | 81.5 / 73.6; 14.54, 16.05 |
| stab_i1 pm_ota_i1 / pm_cmfb_i1 (deg) | 75.2 / 92.0 | 73.0 / 92.4 | 73.4 / 92.3 | 74.8 / 90.5 |
| stab_i2 pm_ota_i2 / pm_cmfb_i2 (deg) | 78.4 / 106.1 | 78.0 / 109.6 | 76.1 / 107.3 | 83.2 / 108.0 |
| sw_ron: sw_ron_vcm (kohm) / boot_stress (mV) / boot_junction (V) | 0.153 / 51.2 / 1.35 | 0.136 / 48.6 / 1.27 | 0.892 / 56.6 / 1.32 | 0.076 / 48.6 / 1.572 |
| sw_ron: sw_path (<= 4.5e-5) | 7.97e-5 missed | 5.52e-5 missed | 3.22e-4 missed | 1.07e-7 |
| swing_g2 / swing_i1 / swing_i2 margin (mV) | +25.1 / +4.0 / +35.6 | +27.4 / +41.6 / +29.9 | +75.4 / +86.2 / +100.3 | +138.8 / +97.3 / +143.9 |
| gain_ab gain_err_pct (nominal); gain_a, gain_b | 0.0887; 1.9982, 1.9982 | 0.0869; 1.9982, 1.9983 | 0.0300; 1.9994, 1.9994 | 0.0623; 1.9988, 1.9988 |

- Every block row is met at the four crossings but sw_path (its pending row), which is missed at
  three of them as at ss_cold.
- With its own band, gain_ab at ss_cold 85 C and ff_hot 1.08 V reads 0.089 % and 0.087 %, against
  0.108 % and 0.264 % with the band keyed on the supply alone (commit ec7eb64, below).
- Rows that belong to one corner (the band rows ib_*_CORNER and vicm_level_CORNER, and the loop
  contract's fc_*_CORNER) print as missed at the crossings against the other corners' limits; they
  hold no limit for a crossing. The contract has no minimums at the crossings: ota_g2's loop there
  is at least 11.1 MHz in its amplify phase (ss_cold, 85 C) against 10.6 at ss_cold.
- Not run at the crossings: model, noise, pd_current, adc_dc, overload_stress.

### Commit ec7eb64 (make crossings, 2026-12-26)

`make crossings` (scripts/crossings.sh 4: `signoff sim crossings/crossings.toml BENCH --corner ...`,
one thread each, four at a time beside CI's three adc_dc runs) in the working tree at commit ec7eb64
(ota_i1's 480 um2 pair and 35 uA tail, this clkgen), 2026-12-26, schematic:

| bench | row | ss_cold, 85 C | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| bias_start | bias_start (us, <= 2) | 0.134 | 0.131 | 0.222 | 0.183 |
| bias_start | vicm_settle (us, <= 6) | 4.01 | 3.62 | 1.27 | 1.66 |
| bias_start | vicm_recover (mV, <= 1) | 0.524 | 0.148 | 0.109 | 0.081 |
| clk_order | clk_gap / clk_gap_tg (ns, >= 3) | 6.34 / 6.38 | 4.16 / 4.16 | 4.99 / 4.94 | 5.39 / 5.25 |
| clk_order | clk_r_slot (ns, >= 28) / clk_phase1 (>= 135) / clk_phase2 (>= 175) / clk_edge (<= 1.5) | 46.5 / 140.7 / 180.5 / 1.16 | 30.6 / 159.7 / 186.1 / 0.70 | 32.5 / 155.9 / 183.5 / 0.94 | 45.4 / 144.5 / 183.6 / 0.65 |
| comp_res | comp_resolve (ns, <= 10) | 0.97 | 0.58 | 1.11 | 0.42 |
| stab_g2 | pm_ota_g2 / pm_cmfb_g2 (deg, >= 60 / 55) | 74.4 / 70.7 | 71.7 / 68.3 | 68.6 / 69.9 | 80.0 / 73.1 |
| stab_i1 | pm_ota_i1 / pm_cmfb_i1 (deg) | 80.5 / 91.7 | 78.0 / 90.4 | 79.0 / 92.1 | 79.2 / 89.7 |
| stab_i2 | pm_ota_i2 / pm_cmfb_i2 (deg) | 80.2 / 96.2 | 75.8 / 94.1 | 89.0 / 94.2 | 80.7 / 97.5 |
| sw_ron | sw_ron_vcm (kohm, <= 1) | 0.153 | 0.116 | 0.892 | 0.064 |
| sw_ron | boot_stress (mV, >= 0) / boot_junction (V, <= 1.6) | 14.5 / 1.32 | 65.6 / 1.26 | 1.99 / 1.26 | 57.6 / 1.596 |
| sw_ron | sw_path (<= 4.5e-5) | 1.18e-4 missed | 5.19e-5 missed | 1.62e-3 missed | 1.75e-4 missed |
| swing | swing_g2 / swing_i1 / swing_i2 margin (mV, >= 0) | +25.1 / +2.8 / +90.1 | +27.4 / +38.9 / +79.8 | +75.4 / +86.3 / +141.9 | +138.8 / +95.9 / +180.0 |
| gain_ab | gain_err (%, nominal; <= 0.2 with mismatch) | 0.108 (settle_ph1_u 3.4e-3) | 0.264 (1.5e-3) | 0.055 (6.5e-5) | 0.060 (1.4e-5) |

Every block row is met at the four crossings but the project row sw_path (pending, as at the three
corners). gain_ab now completes at ss_cold_bcs (it stopped at 13.49 us on commit 643fc2c). Its
figures at ss_cold 85 C and ff_hot 1.08 V are not the circuit's: the deck takes bias's band by the
supply alone (1.08 V: ss_cold's band, IB 5.2 uA, VICM 0.37 V), while bias gives 8.9-10.1 uA and
0.19-0.27 V at ss_cold 85 C and 12.5-13.9 uA and 0.20-0.28 V at ff_hot 1.08 V (bias_start at those
crossings, the lock's 8 samples). With each crossing's own band low end typed into scratch copies of
the same decks (IB 8.86 uA, VICM 0.270 V; IB 12.47 uA, VICM 0.277 V): gain_err 0.088 % (gain_a =
gain_b = 1.99824, settle_ph1_u 8.2e-6) at ss_cold 85 C and 0.083 % (1.99832 / 1.99836) at ff_hot
1.08 V, met. The band rows ib_*_CORNER and vicm_level_CORNER are each a corner's own and print as
missed at every crossing (bias_start, as expected).

### This revision (the 4.5 pF ota_g2, the two-stage ota_i2)

scripts/crossings.sh's commands (`signoff sim crossings/crossings.toml BENCH --corner ...`, one thread
each) on a clean clone of commit 643fc2c, 2026-12-24, run one at a time beside CI's run (gain_ab two at
a time): each block's shortest bench at ss_cold at 85 C, ff_hot at 1.08 V, ss MOS with bcs passives
(ss_cold_bcs) and ff MOS with wcs passives (ff_hot_wcs).

| bench | row | ss_cold, 85 C | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| bias_start | bias_start (us, <= 2) | 0.134 | 0.131 | 0.222 | 0.183 |
| bias_start | vicm_settle (us, <= 6) | 4.01 | 3.62 | 1.27 | 1.66 |
| bias_start | vicm_recover (mV, <= 1) | 0.524 | 0.148 | 0.109 | 0.081 |
| clk_order | clk_gap / clk_gap_tg (ns, >= 3) | 9.04 / 9.10 | 5.73 / 5.90 | 7.07 / 7.20 | 7.76 / 7.93 |
| comp_res | comp_resolve (ns, <= 10) | 0.97 | 0.58 | 1.11 | 0.42 |
| stab_g2 | pm_ota_g2 / pm_cmfb_g2 (deg, >= 60 / 55) | 74.3 / 70.7 | 71.7 / 68.3 | 66.7 / 70.0 | 80.0 / 73.1 |
| stab_i1 | pm_ota_i1 / pm_cmfb_i1 (deg) | 85.0 / 91.8 | 81.4 / 90.5 | 84.1 / 92.1 | 82.8 / 89.7 |
| stab_i2 | pm_ota_i2 / pm_cmfb_i2 (deg) | 80.2 / 96.2 | 75.8 / 94.1 | 89.0 / 94.2 | 80.7 / 97.5 |
| sw_ron | sw_ron_vcm (kohm, <= 1) | 0.153 | 0.116 | 0.892 | 0.064 |
| sw_ron | boot_stress (mV, >= 0) / boot_junction (V, <= 1.6) | 14.5 / 1.32 | 65.6 / 1.26 | 1.99 / 1.26 | 57.6 / 1.596 |
| sw_ron | sw_path (<= 4.5e-5) | 2.4e-4 missed | 1.7e-4 missed | 9.9e-4 missed | 6.6e-5 missed |
| swing | swing_g2 margin (mV, >= 0) | +25.1 | +27.4 | +75.4 | +138.8 |
| swing | swing_i1 margin (mV) | +3.6 | +39.0 | +87.2 | +96.1 |
| swing | swing_i2 margin (mV) | +90.1 | +79.8 | +141.9 | +180.0 |
| gain_ab | gain_err (%, <= 0.2; nominal) | 0.0375 (gain_a = gain_b = 1.9992) | 0.0603 (1.9988) | stopped in ngspice at 13.49 us ("timestep too small", node vcm), no figure | 0.0401 (1.9992) |

Every row that gave a figure is met at every crossing but the project row sw_path (pending, as at
the three corners). gain_ab at ss_cold_bcs stopped in the installed ngspice with "timestep too small"
at node vcm at 13.49 us (the Newton divergence that stops four of gain_err's samples) and gave no figure.
The swing bench's operating point converges at ss_cold_bcs on this revision (it did not on commit
955b4cd, below), so that crossing's swing rows are judged now: met.

### Commit 955b4cd (the 1.64 pF ota_g2, the folded-cascode ota_i2)

`make crossings` (scripts/crossings.sh, crossings/crossings.toml) on a clean clone of commit 955b4cd,
2026-12-24, 4 jobs at a time: each block's shortest bench at ss_cold at 85 C, ff_hot at 1.08 V, ss
MOS with bcs passives (ss_cold_bcs) and ff MOS with wcs passives (ff_hot_wcs). The gain_ab runs of
that batch were killed before they finished (their circuit was superseded by ota_g2's reset switch the same
morning) and gave no figure; they are to be run again on the new circuit.

| bench | row | ss_cold, 85 C | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| bias_start | bias_start (us, <= 2) | 0.134 | 0.131 | 0.222 | 0.183 |
| bias_start | vicm_settle (us, <= 6) | 4.01 | 3.62 | 1.27 | 1.66 |
| bias_start | vicm_recover (mV, <= 1) | 0.524 | 0.148 | 0.109 | 0.081 |
| clk_order | clk_gap / clk_gap_tg (ns, >= 3) | 9.04 / 9.10 | 5.73 / 5.90 | 7.07 / 7.20 | 7.76 / 7.93 |
| comp_res | comp_resolve (ns, <= 10) | 0.97 | 0.58 | 1.11 | 0.42 |
| stab_g2 | pm_ota_g2 / pm_cmfb_g2 (deg) | 83.6 / 71.9 | 82.3 / 68.4 | 81.4 / 69.9 | 88.1 / 73.6 |
| stab_i1 | pm_ota_i1 / pm_cmfb_i1 (deg) | 85.0 / 91.8 | 81.4 / 90.5 | 84.1 / 92.1 | 82.8 / 89.7 |
| stab_i2 | pm_ota_i2 / pm_cmfb_i2 (deg) | 93.5 / 87.9 | 89.0 / 85.5 | 105.3 / 93.8 | 88.5 / 85.4 |
| sw_ron | sw_ron_vcm (kohm, <= 1) | 0.153 | 0.116 | 0.892 | 0.064 |
| sw_ron | boot_stress (mV, >= 0) / boot_junction (V, <= 1.6) | 14.5 / 1.32 | 65.6 / 1.26 | 1.99 / 1.26 | 57.6 / 1.596 |
| sw_ron | sw_path (<= 4.5e-5) | 2.4e-4 missed | 1.7e-4 missed | 1.6e-3 missed | 3.8e-4 missed |
| swing | swing_g2 margin (mV, >= 0) | +24.1 | +27.4 | -219.8 (see below) | +138.7 |
| swing | swing_i1 margin (mV) | +3.6 | +39.0 | +0.15 (see below) | +96.1 |
| swing | swing_i2 margin (mV) | -36.4 missed | -13.3 missed | -189.8 (see below) | +83.8 |

stab_g2 rerun at the four crossings with gain2's switches in the networks and the 1.64 pF ota_g2 (commit c134cc0; `signoff sim
crossings/crossings.toml stab_g2 --corner ...`, 2026-12-24, schematic, about 35 s each):
pm_ota_deg / pm_cmfb_deg / a0_db 74.9 / 66.5 / 73.8 (ss_cold, 85 C), 71.8 / 62.1 / 73.6 (ff_hot,
1.08 V), 67.6 / 65.0 / 79.1 (ss_cold_bcs), 78.8 / 68.1 / 75.1 (ff_hot_wcs): rows met at every crossing.

Swing rerun at the two hot low-supply crossings on this revision (`signoff sim crossings/crossings.toml
swing --corner ss_cold --at temp=85`, and `--corner ff_hot --at vdd=1.08`, 2026-12-24, schematic, 4 min
each): swing_g2 +24.1 / +27.4 mV, swing_i1 +3.6 / +39.0 mV, swing_i2 -36.4 / -13.3 mV (missed; ota_i2's
range 233.6 / 256.7 mV, a0 49.4 / 45.5 dB); ota_g2's gain at +-0.27 V a side 71.65 / 71.56 dB, short of
the review's 72 dB (N9). With the 4.5 pF ota_g2 (commit 6b6d1d8, same runs again): swing_g2 +25.1 /
+27.4 mV and ota_g2's gain at +-0.27 V a side 72.56 / 72.35 dB (N9's 72 dB met there); swing_i1 and
swing_i2 unchanged. With the two-stage ota_i2 (2026-12-24, schematic): swing_i2 +90.1 / +79.8 mV (range
360.1 / 349.8 mV), i2_a0_db 63.9 / 61.0 dB, stab_i2 pm_ota 80.2 / 75.8 and pm_cmfb 96.2 / 94.1 deg:
met at both crossings.

- sw_path misses at every crossing, as at the three corners (signoff/pending: sw_path).
- swing_i2 misses at ss_cold, 85 C and at ff_hot, 1.08 V: ota_i2's output range is short of 0.3 V a
  side there (pending: crossings).
- At ss_cold_bcs all three OTAs read exactly 80.2 mV for their negative range, which is one sweep
  step: the bench's shared operating point failed to converge at -85 mV (gmin and source stepping
  warnings and "singular matrix: check node xg2.zn" in the run's log), and the bench then marks every
  OTA's reading bad. That crossing's swing figures are the bench's failure, not the OTAs'; the bench
  needs its sweep to converge there before the crossing can be judged (pending: crossings).
- sw_ron_vcm reads 0.89 kohm of its 1 kohm at ss_cold_bcs (0.15 kohm or less at the others).

## Previous revision (the first circuit, the sequencer in d_cosim)

### Whole circuit (adc_dc, pd_current), previous revision

adc_dc runs the whole modulator from EN low with the bias at zero current: every analog block as
transistors, the sequencer as its synthesised gate-level netlist in d_cosim (Icarus; cells/
seq_cosim.sp) driving the stages through kit buffers, every bench source through its source
impedance, +0.25 FS DC, 108.8 us (VALID plus 256 cycles), the configuration's gear and reltol 1e-4
with a 1 ns print step. Runs: `signoff sim signoff/argent_delta.toml adc_dc --corner C` on this
machine, 2026-12-23, one thread each, six ngspice runs sharing 8 cores. All three completed in the
installed ngspice 45 with no "timestep too small" (schematic):

| corner | dc_err_pct (dc_mean) | t_valid_us | idd_ua | wall time | accepted points | row |
|---|---|---|---|---|---|---|
| tt | 0.509 (0.24491) | 6.733 | 330.7 | 62.4 min (3743 s) | 390,165 | dc_typ, dc_all, wake, idd_active met |
| ss_cold | 12.561 (0.12439) | 6.733 | 189.2 | 64.3 min (3859 s) | 403,152 | dc_all missed (pending); wake met |
| ff_hot | 0.254 (0.24746) | 6.733 | 515.0 | 61.1 min (3663 s) | 388,105 | dc_all, wake met |

CI's run of this revision (`.ci/run` on a clean clone, `signoff run`, 8 cores shared by every
bench) gave the same figures and the same point counts. adc_dc took 67.1 min at tt (4024 s),
68.8 min at ss_cold (4126 s) and 65.9 min at ff_hot (3953 s), and the whole of CI took 68.9 min
(4131 s), against the 30-minute aim.
Accepted points are ngspice's data rows of the run (its log). About 1,430 points a cycle at about
9.6 ms a point. Devices in the run, counted from the netlist that signoff assembled (sg13_lv MOS,
kit cells included): clkgen 169, gain2 98 (ota_g2 25, cmfb_g2 19), int1 71, int2 68, comp 35,
bias 19, the sequencer's two output buffers 8 (its logic runs in Icarus), adc_top's own inverters
and DOUT buffer 8: 476 in all, against about 780 with the sequencer's 302 as kit transistors.
The architecture's budget of 25 minutes a corner on one core (and the 15-minute aim) is missed by
a factor of about 2.5 (docs/design-notes.md, Simulation: run time).

What changed against the first circuit's runs, which all stopped with "timestep too small" (tt at
18.76 us, ss_cold at 1.84 us, ff_hot at 4.50 us, CI): the sequencer's 302 MOS left the Newton
matrix (d_cosim), and nothing else in the circuit or the solver settings. The figures are close to
those of earlier diagnostic runs of the first circuit, with the sequencer as transistors, in an
ngspice rebuilt to restore the last converged solution before retrying a cut step (a diagnosis,
not a tool of this project): 0.47, 12.3 and 0.27 % FS; idd 331, 189, 516 uA.

A scratch bench run in the same session (the whole circuit with the loop opened at D, D forced to a
repeating pattern of mean +0.25, the DC mean read from int1's drift over 32 cycles; 22 us, 13 min
a corner; not in the configuration, kept in the history as benches/adc_open.sp) gave 0.358, 12.08
and 0.242 % FS and the same idd and t_valid: within 0.15 % FS of the closed loop.

pd_current, ff_hot: ipd_ua 1.73 (VDD 1.07 uA with the clock held high, 1.08 uA held low; 0.65 uA from
VCM, which the stages' reset switches still tie to the OTA outputs while RST is high; references
and inputs below 0.2 nA each). Run time 2.5 min.

### Blocks (schematic), previous revision

| bench | figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|---|
| stab_g2 | pm_ota_deg (amplify phase) | 87.4 | 87.6 | 87.0 | >= 60, met |
| stab_g2 | pm_cmfb_deg (amplify phase) | 90.4 | 90.9 | 90.2 | >= 55, met |
| stab_g2 | pm_ota_ph1_deg, pm_cmfb_ph1_deg | 86.0, 85.6 | 85.8, 78.8 | 84.9, 86.0 | printed |
| stab_g2 | a0_db, ugf_mhz | 53.2, 31.8 | 55.4, 24.4 | 52.1, 41.5 | budget 70 dB, 30 MHz: missed |
| stab_i1 | pm_ota_deg, pm_cmfb_deg | 98.0, 93.5 | 112.4, 100.1 | 93.4, 91.5 | met |
| stab_i1 | pm_ota_ph2_deg, pm_cmfb_ph2_deg | 114.3, 108.8 | 66.2, 80.7 | 95.5, 95.0 | printed |
| stab_i1 | a0_db | 67.4 | 70.8 | 61.3 | budget 60 dB |
| stab_i2 | pm_ota_deg, pm_cmfb_deg | 101.6, 91.7 | 79.6, 97.4 | 91.7, 87.0 | met |
| stab_i2 | a0_db | 52.1 | 54.0 | 47.7 | budget 50 dB: missed at ff_hot |
| bias_start | t_settle_us | 0.075 | 0.129 | 0.098 | <= 2, met |
| bias_start | iout_ua (each output), vicm_v | 9.75, 0.358 | 5.90, 0.326 | 14.6, 0.382 | printed |
| noise (85 C) | vn_uv | 31.6 | 31.9 | 32.3 | <= 13, missed |
| noise (85 C) | kt_g2/i1/i2_uv | 6.22/4.39/1.41 | same | same | printed |
| noise (85 C) | ota_g2/i1/i2_th_uv | 6.51/4.65/1.63 | 6.18/4.37/1.39 | 6.89/4.93/1.77 | printed |
| noise (85 C) | ota_g2/i1_flicker_uv | 24.1/17.1 | 24.4/17.4 | 25.0/16.8 | printed |
| clk_order | min_gap_ns | 5.52 | 7.24 | 4.59 | project row >= 3, met |
| clk_order | r_width_ns | 46.8 | 61.0 | 38.2 | printed |
| comp_res | t_res_pos_ns | 0.60 | 1.12 | 0.42 | project row <= 10, met |
| sw_ron | ron_sig_vcm_kohm (4u/8u TG) | 1.08 | 18.7 | 0.40 | printed |
| sw_ron | ron_fb_vcm_kohm (8u/16u TG) | 0.51 | 7.21 | 0.20 | project row <= 1: missed at ss_cold |
| sw_ron | ron_top_kohm (4u NMOS at VICM) | 0.30 | 0.63 | 0.23 | printed |

| bench | figure | ss_cold | row |
|---|---|---|---|
| swing | g2_margin_mv, g2_edge_gain_db (a0 54.1 dB) | -39.3, 38.9 | >= 0, missed |
| swing | i1_margin_mv, i1_edge_gain_db (a0 70.8 dB) | +50.5, 69.2 | >= 0, met |
| swing | i2_margin_mv, i2_edge_gain_db (a0 54.0 dB) | +29.9, 51.6 | >= 0, met |

comp_offset, tt, 12 fixed-seed mismatch samples: offset sigma 3.02 mV (project row <= 10, met),
from -6.25 to +3.25 mV; hysteresis 0.54 mV. swing and comp_offset together took 3.0 min on 4 cores.

### gain_ab, previous revision (gain2 + clkgen + bias, loaded by int1 with a comparator closing its DAC; 8 samples)

| OTA in gain2 | corner | gain_err_pct over 8 samples | gain_a, gain_b | vgcm_step_mv | run |
|---|---|---|---|---|---|
| plain folded cascode (cells/ota_g2.sp) | tt | 0.114 to 0.219 (3 above 0.2) | 1.995-1.999 | 43.6-44.6 | 7.9 min for 8 samples; VDD and references through a source resistance |
| plain folded cascode, CI's run of this revision | tt | 0.100 to 0.174 (7 samples; sample 6 stopped with "timestep too small") | - | - | VDD, VCM and references from the sources |
| plain folded cascode, CI's run | ss_cold | 14.5 to 15.6 (6 samples; 2 stopped) | - | - | the VCM-level switches' 7-19 kohm |
| plain folded cascode, CI's run | ff_hot | 0.39 to 0.54 (8 samples) | - | - | |
| gain-boosted candidate (not in the tree) | tt | 0.456 to 0.627 | 2.008-2.013 | - | 7.1 min |

Nominal (no mismatch), plain OTA, tt, scratch run: gain_a 1.99843, gain_b 1.99827, gain_err_pct
0.083, vgcm_step_mv 43.0, vgcm_off_mv -46.6.
