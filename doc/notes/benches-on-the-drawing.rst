Bench faults that the drawing brought out
=========================================

The first whole ``signoff run signoff/lerbio.toml`` on the extracted view
(working tree before commit 60190a8, 7 cores) showed three faults of the
benches and the build, none of them in the circuit.

1 A later step that could not settle
------------------------------------

Symptom. Mismatch sample 17 gave no figure: "step 1 did not settle after 4
runs", with the final window moving by 1.01 mV against its 0.8 mV band in
every run on.

Cause. A later step of a sequence (the 20 mV common-mode step) keeps the
time constant of the differential step, so its final window started at the
same time in every run on: a longer record only added periods to it. In
that sample the common-mode response settles more slowly than seven
differential time constants, so the early periods of the window stayed out
of band whatever the length.

Fix. Each run on of a later step moves its final window to the last 20
periods of the longer record, never sooner than seven time constants after
the step, and the step figures are read from that window
(``benches/amp.py``, ``settle_taus``). Sample 17, run again alone at trtol 1,
gave offset_mv 4.24 mV and cmrr_db 10.7 dB.

2 A start-up run that started over
----------------------------------

Symptom. The startup bench took 705 CPU s at ss_0v45_0c, over the 10 CPU
minutes of one run.

Cause. Each longer span ran again from 0 V, so the first 3.2 ms of the
start-up were simulated four times, and the pump clock of the power-up path,
which runs until about 1 ms on the drawing, sets small time steps.

Fix. Each longer span goes on from the end of the record so far. The same
corner then took 457 CPU s with the same figures (start 1265.7 us against
1265.8 us, settling 1495.5 us against 1495.6 us).

3 Two drawings at once
----------------------

Symptom. The build of the planted fault rf_gates_to_vss stopped in
``layout/lerbio.py`` with "No such file or directory:
'/tmp/bondpad_code_pre.py'", so signoff counted no catch.

Cause. signoff builds the faults side by side, and the kit's PCell library
writes each preprocessed module to one fixed name in the temporary folder
and deletes it after the import: one build deleted the other's file.

Fix. ``layout/lerbio.py`` imports the library with a temporary folder of
its own. Three imports at once then all succeeded.
