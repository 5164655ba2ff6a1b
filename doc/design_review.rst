Design review cases that held
=============================

Cases raised against the plan and confirmed here, each with the run that showed it, what now
guards it, and where it stands. Findings of the first review (O1-O5, L1-L5, B1-B5) are tabled in
``docs/review.md``.

1. The planned stage has no e^2 gain error
------------------------------------------

**Case.** The plan's e^2/2 error of the compensated stage assumes that both virtual grounds stay
fixed. In the fully differential circuit the common-mode feedback fixes only the outputs' common
mode; the grounds' common mode is set by charge conservation. Solved that way, with an ideal OTA,
C1a = 1.1, C1b = 0.9, C2a = C2b = 1 and inputs of +-1, the grounds sit at +0.05 in phase 1 and +0.10
in phase 2 and the outputs are exactly +-2: the mismatch term cancels instead of leaving e^2/2.
With all four capacitors mismatched the A/B-averaged error is of much higher order (about 2e-14 at
1 % spread, rising 64 times when the spread doubles), so the locked quadrupling rows (ratio 3.6 to
4.4) describe a stage with held grounds, not this circuit.

**Run.** ``model/stage.py`` solves the per-phase charge equations both ways;
``tests/test_stage.py`` (pytest) checks the case above (gain 2.000, grounds +0.05 and +0.10), the
held-ground square law of the reference's eq. 3, and the held-ground quadrupling. The 2e-14 and 64
figures come from the same equations run once with a seeded spread (model, not transistors).

**Status (2026-12-26).** Bench ``model_ideal`` (``python3 -m model.ideal``) solves the circuit as
built with each ground's parasitic capacitance to ground (cpa, cpb; the architecture's floating
grounds): the parasitics' difference turns the grounds' common-mode step into a differential, so the
averaged error is second order again, about 8e-7 at 1 % spread with a parasitic of 0.13 of a
capacitor. One seeded draw of the six capacitances gives quad_ratio_pos 4.034, quad_ratio_neg 3.967
and the plain flip-around stage's flip_ratio 2.016, met in ``signoff sim`` (model, not transistors;
``docs/results.md``); the rows left ``signoff/pending``. With equal parasitics the same draw keeps
only the residue above (1.9e-14 at 1 %). The held-ground stage also gives a ratio near 4, at about
90 times the error (7.3e-5 for this draw at 1 %), so the rows do not tell the two connections apart;
which one they were written for stays a question for the limits' owner. The transistor stage's A/B gain is measured by ``gain_ab``, which also prints the
grounds' common-mode step (``vgcm_step_mv``).
