Operating point of the teraohm summing nodes
============================================

1 Failure
---------

The DC operating point of fbnet with cpair attached does not converge in
ngspice at any corner. Dynamic gmin stepping, true gmin stepping and source
stepping all fail, and ngspice then falls back to a transient operating
point. That fallback returns a state that is not DC (hold near 0 V, 20 nA
through a pseudo-resistor), and nothing in the output marks it as wrong
apart from the warnings. Holding sump, sumn and out with sources does not
help.

2 Cause
-------

Each pseudo-resistor is a stack of ten sg13_lv_pmos with W = 0.15 um and
L = 40 um. Its internal nodes see conductances of 1e-14 S (tt) to 1e-16 S
(ss_0v45_0c). Stacks of four devices with L = 10 um converge at tt and at
ff_0v55_70c but not at ss_0v45_0c, so the limit lies at a few teraohms per
device. The default gmin of 1e-12 S makes the solution converge but shunts
every device with 1 Tohm, which hides the quantity that the bench measures.

3 Workaround
------------

The DC point is reached with a transient from an explicit initial state,
with Gear integration and abstol = 1e-16. A run meant to cover 1.1e6 s of
simulated time with the full network had reached only 1.35 s after about
30 CPU seconds at tt, because the time step stays near 5 ms, and it was
stopped. The hpf testbench therefore prints no figures
yet. Options still to try are an abstol of 1e-15 for the settling span only,
a larger initial time step, and a shorter settling span started from the
summing-node voltages that a first pass has found.
