* ---------------------------------------------------------------------------
* lerbio.sp   capacitively coupled ECG amplifier
* ---------------------------------------------------------------------------

.subckt lerbio inp inn out vdd vss
xota sump sumn out             vdd vss digota
xfb  inp  inn  sump sumn out   vdd vss fbnet
.ends lerbio
