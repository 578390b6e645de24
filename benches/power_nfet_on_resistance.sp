* nFET switch on-resistance bench
* ---------------------------------------------------------------------------
* power_nfet_on_resistance.sp   LX to VSS of power_nfet at the 200 mV peak current
* ---------------------------------------------------------------------------

* The gate sits at the corner's rail through 20 ohm, about the last
* driver stage. 13.5 mA is the inductor peak at 200 mV open circuit.

Vdd     vdd     0       {vdd}
Rgate   vdd     gn      20
Ilx     0       lx      13.5m
Xsw     lx      gn      0       power_nfet

.control
set num_threads=1
op
let ron_mohm = v(lx)/13.5m*1e3
let gate_v   = v(gn)
print ron_mohm
print gate_v
.endc

.end
