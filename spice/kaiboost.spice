* ---------------------------------------------------------------------------
* kaiboost.spice   converter top, leaf cells and wire loads
* ---------------------------------------------------------------------------

.subckt kaiboost LX VOUT VDDC VSS CLK EN RST_N TRIM0 TRIM1 TRIM2
+ CODE0 CODE1 CODE2 CODE3 CODE4 EARLY DONE

* ---------------------------------------------------------------------------
* Bias and timing
* ---------------------------------------------------------------------------

Xbias    PB RDY VDDC VSS bias
Xoneshot CLK EN RST_N TRIM0 TRIM1 TRIM2 PB RDY NON VDDC VSS oneshot_n
Xladder  NON CODE0 CODE1 CODE2 CODE3 CODE4 TRIM0 TRIM1 TRIM2 PB RDY PON VDDC VSS ladder_p
Xdead    NON PON GN GP NDRV PDRV STROBE VDDC VSS deadtime

* ---------------------------------------------------------------------------
* Power stage
* ---------------------------------------------------------------------------

Xdrvn NDRV GN VDDC VSS driver_n
Xdrvp PDRV GP VDDC VSS driver_p
Xswn  swn_lx GN swn_vss power_nfet
Xswp  swp_lx GP swp_vout power_pfet

* Finger, via and bus metal of the drawn switches at typical sheet and via
* resistance (python3 -m kaiboost.metal for the nFET, and the SG13G2
* Process Specification, Sections 2.13 and 2.14, for the pFET).
Rswn_lx   LX       swn_lx   28m
Rswn_vss  swn_vss  VSS      24m
Rswp_lx   LX       swp_lx   68m
Rswp_vout swp_vout VOUT     67m

* The pFET drain in its n-well is the emitter of the vertical PNP, whose
* collector is the substrate. The MOS model alone would send all of the
* drain-well diode current to VOUT. Area and perimeter are those of the
* 176 drain stripes of the drawn power_pfet (5 um by 0.38 um each). The
* PNP sits on LX and VOUT, outside the 68 and 67 mOhm of the pFET's metal,
* which drop well under a millivolt at its current, because on the inner
* nodes the fast_hot runs at 60 and 100 mV lost the time step at the nFET
* turn-off (doc/failures.rst, 2.21).
Xpnp VSS VOUT LX pnpMPA a=334p p=1894u

* ---------------------------------------------------------------------------
* Damped supply decoupling
* ---------------------------------------------------------------------------

* Each rail rings with its 1 nH bond wire. 50 pF of MIM in series with
* 4.5 ohm of rppd is close to the wire's characteristic impedance, so the
* ring dies within a period of it and the drivers' edges see a stiff rail.
XCdec_c0 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c1 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c2 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c3 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c4 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c5 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c6 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c7 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c8 VDDC dec_c cap_cmim w=58u l=58u
XCdec_c9 VDDC dec_c cap_cmim w=58u l=58u
XRdec_c dec_c VSS VSS rppd w=48u l=0.5u b=0

XCdec_o0 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o1 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o2 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o3 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o4 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o5 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o6 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o7 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o8 VOUT dec_o cap_cmim w=58u l=58u
XCdec_o9 VOUT dec_o cap_cmim w=58u l=58u
XRdec_o dec_o VSS VSS rppd w=48u l=0.5u b=0

* ---------------------------------------------------------------------------
* Zero-current sensing
* ---------------------------------------------------------------------------

Xcmp LX VOUT STROBE NON EARLY DONE VDDC VSS comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* The drawn switches carry their own metal, so LX keeps only the wire
* between them, the comparator and the pad.
Cw_lx     LX     VSS 100f
Cw_ndrv   NDRV   VSS 5f
Cw_pdrv   PDRV   VSS 5f
Cw_non    NON    VSS 10f
Cw_pon    PON    VSS 5f
Cw_strobe STROBE VSS 5f
Cw_pb     PB     VSS 20f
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
