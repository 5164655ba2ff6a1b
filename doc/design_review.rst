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

**Status.** Still open and listed: ``model_ideal`` (quad_pos, quad_neg, flip_linear) stands in
``signoff/pending``. Before the model bench is built, the limits' owner is asked which capacitor
connection the quadrupling rows describe (a stage whose grounds are held, for example by a
common-mode loop on the inputs, or the circuit as built); the model will solve the circuit that is
built. The transistor stage's A/B gain is measured by ``gain_ab``, which also prints the grounds'
common-mode step (``vgcm_step_mv``).
