* ---------------------------------------------------------------------------
* inverter.sp   sg13_lv inverter delay and current versus load
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27

.param vdd    = 0.5
.param side   = 1.14u
.param period = 4u
.param edge   = 20n

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Source, shaping inverter, inverter under test and cap_cmim load
* ---------------------------------------------------------------------------
* The shaping inverter gives the input a real edge. The test inverter has
* its own supply source, so its current excludes the shaping stage.

vsupply  vdd   0      {vdd}
vtest    vdd   vdd_t  0
vsource  in    0      pulse(0 {vdd} {period/2} {edge} {edge} {period/2} {period})

xsp      a     in     vdd    vdd    sg13_lv_pmos  w=0.5u  l=0.13u
xsn      a     in     0      0      sg13_lv_nmos  w=0.5u  l=0.13u
xtp      y     a      vdd_t  vdd_t  sg13_lv_pmos  w=0.5u  l=0.13u
xtn      y     a      0      0      sg13_lv_nmos  w=0.5u  l=0.13u
xload    y     0      cap_cmim  w={side}  l={side}

.save v(a) v(y) i(vtest)

.control
* Output low in the first half period, then one rising and one falling edge
foreach supply 0.45 0.5 0.55
  foreach size 1.14u 1.8u 2.5u 4.4u 8u 14u
    alterparam vdd = $supply
    alterparam side = $size
    reset
    tran 0.2n 8u
    let level = $supply/2
    meas tran tphl trig v(a) val=$&level rise=1 targ v(y) val=$&level fall=1
    meas tran tplh trig v(a) val=$&level fall=1 targ v(y) val=$&level rise=1
    meas tran i_low avg i(vtest) from=1u to=2u
    meas tran i_high avg i(vtest) from=3u to=4u
    meas tran charge integ i(vtest) from=1.9u to=5.9u
    echo "row $supply $size $&tphl $&tplh $&i_low $&i_high $&charge"
  end
end
.endc

.end
