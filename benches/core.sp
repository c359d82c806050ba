core testbench, oscillation start of the drawn core as extracted whole
* ---------------------------------------------------------------------------
* core.sp   oscillation start of the flat extraction of the drawn core
* ---------------------------------------------------------------------------
* The drawn-core configuration instantiates lerbio as one flat extracted
* netlist, so this deck judges the drawing alone, without the leaf
* extractions and route shares that the amplifier benches take. Every node
* starts at 0 V and the supply ramps up in 10 us, as in the startup bench;
* benches/core.py reads the record and prints osc_start_us, the start of
* the first ten full-swing vcm cycles of like length. tspan and tstep come
* from the corner: tspan holds the start and ten periods or more after it,
* and tstep, which ngspice also takes as the largest time step, is about a
* hundredth of a period or less, so that the slow edges at ss_0v45_0c are not
* cut into steps that the error control does not ask for.

.param tramp = 10u

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------

xdut  inp inn out vdd 0 lerbio
xcl1  out 0 cap_cmim w=57.7u l=57.7u      $ two 5 pF units, the 10 pF load
xcl2  out 0 cap_cmim w=57.7u l=57.7u

vdd   vdd 0 pwl(0 0 {tramp} {vdd})

* ---------------------------------------------------------------------------
* Electrode model, 51 kohm parallel 47 nF and a 1 kohm lead on each input
* ---------------------------------------------------------------------------

rep   inp 0 51k
rsp   inp cpn 1k
cep   cpn 0 47n
ren   inn 0 51k
rsn   inn cnn 1k
cen   cnn 0 47n

* trtol 2 as in the whole-amplifier benches.

.option reltol=1e-4 abstol=1e-14 method=gear trtol=2
.tran {tstep} {tspan} uic

.control
save v(vdd) v(xdut.xota.vcm)
run
set wr_singlescale
set wr_vecnames
wrdata core.dat v(vdd) v(xdut.xota.vcm)
.endc
.end
