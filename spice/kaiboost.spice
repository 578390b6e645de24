* ---------------------------------------------------------------------------
* kaiboost.spice   converter top, leaf cells and wire loads
* ---------------------------------------------------------------------------

.subckt kaiboost LX VOUT VDDC VSS CLK EN RST_N TRIM0 TRIM1 TRIM2
+ CODE0 CODE1 CODE2 CODE3 CODE4 EARLY DONE

* ---------------------------------------------------------------------------
* Bias and timing
* ---------------------------------------------------------------------------

Xbias    IB1 IB2 RDY VDDC VSS bias
Xoneshot CLK EN RST_N TRIM0 TRIM1 TRIM2 IB1 RDY NON VDDC VSS oneshot_n
Xladder  NON CODE0 CODE1 CODE2 CODE3 CODE4 IB2 RDY PON VDDC VSS ladder_p
Xdead    NON PON GN GP NDRV PDRV STROBE VDDC VSS deadtime

* ---------------------------------------------------------------------------
* Power stage
* ---------------------------------------------------------------------------

Xdrvn NDRV GN VDDC VSS driver_n
Xdrvp PDRV GP VDDC VSS driver_p
Xswn  LX GN VSS power_nfet
Xswp  LX GP VOUT power_pfet

* The pFET drain in its n-well is the emitter of the vertical PNP, whose
* collector is the substrate. The MOS model alone would send all of the
* drain-well diode current to VOUT. Area and perimeter are those of the
* 176 shared drain stripes of power_pfet (5 um by 0.34 um each).
Xpnp VSS VOUT LX pnpMPA a=300p p=1880u

* ---------------------------------------------------------------------------
* Zero-current sensing
* ---------------------------------------------------------------------------

Xcmp LX VOUT STROBE NON EARLY DONE VDDC VSS comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

Cw_lx     LX     VSS 400f
Cw_gn     GN     VSS 150f
Cw_gp     GP     VSS 80f
Cw_ndrv   NDRV   VSS 5f
Cw_pdrv   PDRV   VSS 5f
Cw_non    NON    VSS 10f
Cw_pon    PON    VSS 5f
Cw_strobe STROBE VSS 5f
Cw_ib1    IB1    VSS 10f
Cw_ib2    IB2    VSS 10f
Cw_rdy    RDY    VSS 5f
Cw_early  EARLY  VSS 5f
Cw_done   DONE   VSS 5f
Cw_clk    CLK    VSS 5f
Cw_code0  CODE0  VSS 5f
Cw_code1  CODE1  VSS 5f
Cw_code2  CODE2  VSS 5f
Cw_code3  CODE3  VSS 5f
Cw_code4  CODE4  VSS 5f

.ends kaiboost
