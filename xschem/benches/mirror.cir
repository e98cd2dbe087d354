* Q3 to Q1 mirror ratio at the enabled operating point
* The probes name Q1's three devices, which the extracted netlist merges and
* renumbers, so this bench runs on the schematic netlist only.
VCC VCC 0 {vdd}
VPD PD 0 0
Rsource RFIN 0 50
Rload RFOUT 0 50

* Every named net starts from its operating point on the R/C netlist of
* 2c24426 (typical, 27 C), and the control block moves the starts to -40 C
* values when it runs there. Newton then converges in about 15 iterations at
* -40 and 27 C, where dynamic gmin stepping took about 650. At 125 C the kit's
* HICUM models report a NaN temperature on the first iteration from any start,
* so there the control block skips that attempt and lets gmin fall by 2 a step,
* which took 517 iterations where the default took 1003, to the same solution.
.param ns_b1=0.780 ns_b3=0.785 ns_b3x=0.778 ns_bs=0.780 ns_c1=1.092 ns_cs=0.156 ns_cs1=1.093
+ ns_db=0.624 ns_e2=0.298 ns_eb=0.073 ns_en=1.292 ns_enb=0.001 ns_es=0.052 ns_fb=0.297 ns_gf=0.372
+ ns_hg=0.021 ns_hs=0.002 ns_ks=1.224 ns_ksb=0.001 ns_na=0.717 ns_nb=0.598 ns_nr=0.733 ns_o2=0.297
+ ns_pdb=1.498 ns_pdi=0.001 ns_st=0.375 ns_vbias=1.377 ns_vc2=1.360 ns_vcore=1.474 ns_vr=1.093
.nodeset v(xdut.b1)={ns_b1} v(xdut.b3)={ns_b3} v(xdut.b3x)={ns_b3x} v(xdut.bs)={ns_bs}
+ v(xdut.c1)={ns_c1} v(xdut.cs)={ns_cs} v(xdut.cs1)={ns_cs1} v(xdut.db)={ns_db} v(xdut.e2)={ns_e2}
+ v(xdut.eb)={ns_eb} v(xdut.en)={ns_en} v(xdut.enb)={ns_enb} v(xdut.es)={ns_es} v(xdut.fb)={ns_fb}
+ v(xdut.gf)={ns_gf} v(xdut.hg)={ns_hg} v(xdut.hs)={ns_hs} v(xdut.ks)={ns_ks} v(xdut.ksb)={ns_ksb}
+ v(xdut.na)={ns_na} v(xdut.nb)={ns_nb} v(xdut.nr)={ns_nr} v(xdut.o2)={ns_o2} v(xdut.pdb)={ns_pdb}
+ v(xdut.pdi)={ns_pdi} v(xdut.st)={ns_st} v(xdut.vbias)={ns_vbias} v(xdut.vc2)={ns_vc2}
+ v(xdut.vcore)={ns_vcore} v(xdut.vr)={ns_vr}

.control
* starts at -40 C
if $?temp
  if $temp < 0
    alterparam ns_b1=0.840
    alterparam ns_b3=0.841
    alterparam ns_b3x=0.839
    alterparam ns_bs=0.840
    alterparam ns_c1=1.183
    alterparam ns_cs=0.254
    alterparam ns_cs1=1.183
    alterparam ns_db=0.607
    alterparam ns_e2=0.329
    alterparam ns_eb=0.056
    alterparam ns_en=1.336
    alterparam ns_enb=0.001
    alterparam ns_es=0.041
    alterparam ns_fb=0.328
    alterparam ns_gf=0.394
    alterparam ns_hg=0.027
    alterparam ns_hs=0.001
    alterparam ns_ks=1.139
    alterparam ns_ksb=0.000
    alterparam ns_na=0.791
    alterparam ns_nb=0.598
    alterparam ns_nr=0.754
    alterparam ns_o2=0.328
    alterparam ns_pdb=1.498
    alterparam ns_pdi=0.001
    alterparam ns_st=0.412
    alterparam ns_vbias=1.413
    alterparam ns_vc2=1.378
    alterparam ns_vcore=1.480
    alterparam ns_vr=1.185
    reset
  end
  if $temp > 100
    option noopiter gminfactor=2
  end
end
op
let ic1 = @q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic] + @q.xdut.xq1c.qnpn13g2[ic]
let ib1 = @q.xdut.xq1a.qnpn13g2[ib] + @q.xdut.xq1b.qnpn13g2[ib] + @q.xdut.xq1c.qnpn13g2[ib]
* the reference into Q3's collector node also feeds both base resistors
let iref = @q.xdut.xq3.qnpn13g2[ic] + @q.xdut.xq3.qnpn13g2[ib] + ib1
let mirror_ratio = ic1 / (30 * iref)
print mirror_ratio
.endc
