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

``benches/hpf.py`` never asks for the operating point of the floating
network. Every summing-side node is driven by a source, ``.ic`` clamps the
stack nodes and ``hold`` during the operating point, and the pseudo-resistance
is read from the source current on plateaus of +/-10 mV, each held for a
number of stack time constants and checked for convergence
(``doc/notes/summing-node-leakage.rst``).
