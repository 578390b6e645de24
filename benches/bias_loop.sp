* bias_loop bench
* ---------------------------------------------------------------------------
* bias_loop.sp   phase margin of the bias core's loop
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Reference as built
* ---------------------------------------------------------------------------
* Its rail carries an AC signal for the comparison with the closed copy.
vdd     rail    0       dc {vdd} ac 1
xbias   pb rdy rail 0                   bias
vload1  rail    load1   0
xload1  0 pb load1 load1                sg13_lv_pmos w=1.65u l=20u ng=1 m=1
crdy    rdy     0       5f

* ---------------------------------------------------------------------------
* Copy of the cell with X and the gate of M2 as ports
* ---------------------------------------------------------------------------
* The loop has no port, so it is opened in this copy of cells/bias.sch, held to
* the cell by the copy_error figures. A break port on M2's gate would retire it.
.subckt bias_open PB RDY VDDC VSS X G
XMP2 Y Y VDDC VDDC sg13_lv_pmos w=0.6u l=8u ng=1 m=1
XMP1 X Y VDDC VDDC sg13_lv_pmos w=0.6u l=8u ng=1 m=1
XM2 Y G VR VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XM1 X VR VSS VSS sg13_lv_nmos w=0.15u l=15u ng=1 m=1
XR1 VR VSS VSS rhigh w=0.5e-6 l=107.6e-6 m=1 b=34
XCX X VSS cap_cmim w=20e-6 l=20e-6 m=1
XCY Y VDDC cap_cmim w=5e-6 l=5e-6 m=1
XMPD PB PB VDDC VDDC sg13_lv_pmos w=1.65u l=20u ng=1 m=1
XM3 PB X VR2 VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XR2 VR2 VSS VSS rhigh w=0.5e-6 l=107.6e-6 m=1 b=34
XMstartR2 VR2 SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4 S Y VDDC VDDC sg13_lv_pmos w=0.15u l=16u ng=1 m=1
XCS S VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
XMLEAK S VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMPI1 SB S VDDC VDDC sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMNI1 SB S VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XMPF1 SF Y VDDC VDDC sg13_lv_pmos w=0.3u l=4u ng=1 m=1
XMPF2 S SB SF VDDC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMstart Y SB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMPI2 RDY SB VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI2 RDY SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
CW1 X VSS 0.5f m=1
CW2 VR VSS 0.5f m=1
CW3 Y VSS 0.5f m=1
CW4 VR2 VSS 0.5f m=1
CW5 S VSS 0.5f m=1
CW6 SB VSS 0.5f m=1
CW7 SF VSS 0.5f m=1
.ends

* ---------------------------------------------------------------------------
* Copy with its loop closed, against the cell
* ---------------------------------------------------------------------------
vddc    railc   0       dc {vdd} ac 1
xclosed cpb crdy railc 0 xc xc          bias_open
vloadc1 railc   loadc1  0
xloadc1 0 cpb loadc1 loadc1             sg13_lv_pmos w=1.65u l=20u ng=1 m=1
ccrdy   crdy    0       5f

* ---------------------------------------------------------------------------
* Copy with its loop opened
* ---------------------------------------------------------------------------
vddo    railo   0       {vdd}
xopen   opb ordy railo 0 x g            bias_open
vloado1 railo   loado1  0
xloado1 0 opb loado1 loado1             sg13_lv_pmos w=1.65u l=20u ng=1 m=1
cordy   ordy    0       5f

* ---------------------------------------------------------------------------
* Break: closed for DC, open for AC
* ---------------------------------------------------------------------------
* The gate of M2 (about 23 fF, 9 fF of it to VR) is left off X, which carries
* 0.6 pF of MIM.
lbreak  x       g       1e12
cinject inject  g       1
vtest   inject  0       dc 0 ac 1

* The started point
.nodeset v(xbias.y)={vdd-0.39} v(xbias.x)=0.48 v(xbias.vr)=0.27 v(xbias.s)={vdd}
+        v(xclosed.y)={vdd-0.39} v(xc)=0.48 v(xclosed.vr)=0.27 v(xclosed.s)={vdd}
+        v(xopen.y)={vdd-0.39} v(x)=0.48 v(xopen.vr)=0.27 v(xopen.s)={vdd}

.control
set num_threads=1

* Operating point
op
let ib_na             = i(vloado1)*1e9
let ib_cell_na        = i(vload1)*1e9
let dc_copy_error_pct = 100*(ib_na - ib_cell_na)/ib_cell_na
print ib_na ib_cell_na dc_copy_error_pct
set ib_op     = $&ib_na
set dc_copy_op = $&dc_copy_error_pct

* Loop gain, returned at X
ac dec 40 1 1g
let loop  = -v(x)/v(g)
let gain  = db(loop)
let phase = cph(loop)*180/pi

* Closed copy against the cell, rail to the bias current
let copy_ratio        = i(vloadc1)/i(vload1)
let ac_copy_error_pct = 100*vecmax(mag(copy_ratio - 1))
print ac_copy_error_pct

* Unity crossings
let points    = length(gain)
let above     = gain gt 0
let steps     = abs(above[1,points-1] - above[0,points-2])
let unity_crossings = mean(steps)*(points - 1)

meas ac unity_gain_hz when gain=0 fall=1
meas ac phase_unity find phase at=unity_gain_hz
let dc_loop_gain_db  = gain[0]
let phase_margin_deg = 180 + phase_unity
print dc_loop_gain_db unity_gain_hz unity_crossings

* A margin taken at the zero-current point, on a copy that has drifted from
* the cell, or at one of several unity crossings, means nothing. It is
* withheld, so the row fails for want of a figure.
let copy_error_pct = abs($dc_copy_op) + ac_copy_error_pct
if $ib_op lt 5
  echo "no phase margin: the core sits at the zero-current point"
else
  if copy_error_pct gt 1
    echo "no phase margin: the open copy no longer matches cells/bias.sch"
  else
    if unity_crossings ne 1
      echo "no phase margin: the loop gain crosses unity more than once"
    else
      print phase_margin_deg
    end
  end
end
.endc

.end
