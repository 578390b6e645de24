* power switch bench
* ---------------------------------------------------------------------------
* switches.sp   on-resistance, gate charge and leakage of both arrays
* ---------------------------------------------------------------------------

* Every gate is driven through 1 kohm with 1 ns edges. The 100 ohm loads
* carry about 13 mA, close to the inductor peak at 200 mV.

Vdd     vdd     0       {vdd}
Vhigh   high    0       {vdd + 1.35}
Vlo     lo      0       1.35

* ---------------------------------------------------------------------------
* On-resistance
* ---------------------------------------------------------------------------

Rgn1    vdd     gn1     1k
Rln1    lo      lxn1    100
Xn1     lxn1    gn1     0       power_nfet

Rgp1    0       gp1     1k
Rlp1    high    lxp1    100
Xp1     lxp1    gp1     vdd     power_pfet

* ---------------------------------------------------------------------------
* Gate charge, drain swinging across the rail
* ---------------------------------------------------------------------------

Vgn2    gsn2    0       pulse(0 {vdd} 20n 1n 1n 200n 500n)
Rgn2    gsn2    gn2     1k
Rln2    vdd     lxn2    100
Xn2     lxn2    gn2     0       power_nfet

Vgp2    gsp2    0       pulse({vdd} 0 20n 1n 1n 200n 500n)
Rgp2    gsp2    gp2     1k
Rlp2    lxp2    0       100
Xp2     lxp2    gp2     vdd     power_pfet

* ---------------------------------------------------------------------------
* Drain capacitance, gate held off
* ---------------------------------------------------------------------------

* Gates are held through 20 ohm, about the last driver stage, because a
* 1 kohm hold lets the drain edge lift the gate and adds channel charge.
* The settled off current is taken out of the integral.

Vln3    lsn3    0       pulse(0 {vdd} 20n 1n 1n 200n 500n)
Rln3    lsn3    lxn3    1k
Rgn3    gn3     0       20
Xn3     lxn3    gn3     0       power_nfet

Vlp3    lsp3    0       pulse({vdd} 0 20n 1n 1n 200n 500n)
Rlp3    lsp3    lxp3    1k
Rgp3    gp3     vdd     20
Xp3     lxp3    gp3     vdd     power_pfet

* ---------------------------------------------------------------------------
* Off current, nFET at Vin of 200 mV, pFET at VOUT - Vin of 100 mV
* ---------------------------------------------------------------------------

Vln4    lxn4    0       0.1
Rgn4    gn4     0       1k
Xn4     lxn4    gn4     0       power_nfet

Vlp4    lxp4    0       0.05
Rgp4    gp4     vdd     1k
Xp4     lxp4    gp4     vdd     power_pfet

.tran 0.1n 200n 0 1n

.control
set num_threads=1
save v(vdd) v(high) v(lo) v(lxn1) v(lxp1) v(gsn2) v(gn2) v(gsp2) v(gp2)
+ v(lsn3) v(lxn3) v(lsp3) v(lxp3) i(vln4) i(vlp4)
run

let vdsn = v(lxn1)
let vsdp = v(lxp1)-v(vdd)
let idsn = (v(lo)-v(lxn1))/100
let isdp = (v(high)-v(lxp1))/100
meas tran vds_n   find vdsn                 at=190n
meas tran vsd_p   find vsdp                 at=190n
meas tran ids_n   find idsn                 at=190n
meas tran isd_p   find isdp                 at=190n

let ign = (v(gsn2)-v(gn2))/1k
let igp = (v(gp2)-v(gsp2))/1k
let idn = (v(lsn3)-v(lxn3))/1k
let idp = (v(lxp3)-v(lsp3))/1k
meas tran qg_n    integ ign                 from=15n to=190n
meas tran qg_p    integ igp                 from=15n to=190n
meas tran qd_n    integ idn                 from=15n to=190n
meas tran qd_p    integ idp                 from=15n to=190n
meas tran idn_end find idn                 at=190n
meas tran idp_end find idp                 at=190n
meas tran ioff_n  find i(vln4)              at=190n
meas tran ioff_p  find i(vlp4)              at=190n
meas tran supply  find v(vdd)               at=190n

let ron_n_mohm = vds_n/ids_n*1e3
let ron_p_mohm = vsd_p/isd_p*1e3
let qg_n_pc    = qg_n*1e12
let qg_p_pc    = qg_p*1e12
let cd_n_pf    = (qd_n-idn_end*175n)/supply*1e12
let cd_p_pf    = (qd_p-idp_end*175n)/supply*1e12
let ioff_n_na  = -ioff_n*1e9
let ioff_p_na  = ioff_p*1e9

print ron_n_mohm
print ron_p_mohm
print qg_n_pc
print qg_p_pc
print cd_n_pf
print cd_p_pf
print ioff_n_na
print ioff_p_na
.endc

.end
