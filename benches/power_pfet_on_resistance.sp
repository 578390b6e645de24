* pfet on-resistance bench
* ---------------------------------------------------------------------------
* power_pfet_on_resistance.sp   drawn pFET switch, LX to VOUT at 13.5 mA
* ---------------------------------------------------------------------------

* The inductor peak at 200 mV open circuit is forced into LX with the gate
* held at 0 V and VOUT, which also biases the n-well, at the rail.

Vout    vout    0       {vdd}
Vgate   gate    0       0
Rgate   gate    gp      20
Ilx     0       lx      13.5m
Xdut    lx      gp      vout    power_pfet

.control
set num_threads=1
op
let ron_mohm = (v(lx) - v(vout)) / 13.5m * 1e3
print ron_mohm
.endc

.end
