* ---------------------------------------------------------------------------
* digota.sp   three-stage digital-based OTA
* ---------------------------------------------------------------------------

.subckt digota inp inn out vdd vss
xcpair inp inn vcm o1p o1n vdd vss cpair
xinv2  o1p o1n o2p o2n     vdd vss inv2
xcmx   o2p o2n vcm         vdd vss cmx
xd2s   o2p o2n out         vdd vss d2s
.ends digota
