The model's nonlinearity from one slow ramp
===========================================

1 Symptom
---------

The model bench fits the summing-node error against out over a slow ramp
of the input, and the model's open-loop gain and THD came from that fit.
In ``signoff sim signoff/lerbio.toml model`` runs of the working tree
before commit f2cbd65 (parameters from the extracted blocks, figures from
the model), the THD at tt read 0.008 %, 0.20 %, 0.38 % and 0.49 % for four
choices of the ramp (up and down over 20 time constants; one ramp down to
-4 mV over 12 with the fit from 3; down to -6 mV with a decaying lag term
in the fit; down to -4 mV with that term), and the ramp's slope gave 55.4
to 63.9 dB of open-loop gain against the step's 61.9 dB.

2 Cause
-------

The error across the summing nodes is tens of microvolts, and its curvature
over the output swing a few microvolts, about the spread of the period
means. The loop lags the ramp with the closed-loop time constant, and the
tail of that lag reads as curvature unless the fit starts well after it. A
decaying term fitted beside the polynomial is too close to the quadratic
and cubic terms over that span to separate from them. A wider ramp takes
out near the lower end of its range, where the gain falls.

3 Fix
-----

The open-loop gain of the model is the step's, as the specification's row
reads it, and the ramp's slope is printed beside it (ol_gain_ramp_db). The
ramp runs for 16 closed-loop time constants from the step's level down to
-4 mV, and the cubic fit starts 6 time constants into it, with no lag term
(``benches/model.py``). The gain error no longer depends on the ramp. The
THD still rests on that fit, so the model's agreement beyond the midband
gain stays listed in ``signoff/pending`` (model_agreement).
