* two-port S-parameters over the band, 50 ohm ports
VCC VCC 0 {vdd}
VPD PD 0 0
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* A 1 Tohm shunt on every node lets the operating point of the R/C netlist
* converge at every corner, with the planted faults too.
.option rshunt=1e12
* KLU takes a Newton iteration on the R/C netlist in about a fifth of the time
* of the default solver, with the same figures to 7 digits.
.option klu pivrel=0.01
* Every named net starts from its operating point on the R/C netlist of
* 2c24426 at typical, -40 C. From there Newton converges in 13 to 16
* iterations at -40 and 27 C at every corner, while the 27 C values failed at
* -40 C and sent the search into gmin stepping. At 125 C the control block
* sets the values of typical, 125 C instead: from the -40 C values the gmin
* steps met singular matrices at one of the 30 mismatch samples at
* slow_devices_fast_passives, 125 C, on each of two extractions of f698738,
* and from the 125 C values none of 130 operating points at 125 C failed on
* the same two.
.param ns_b1=0.840 ns_b3=0.841 ns_b3x=0.839 ns_bs=0.840 ns_c1=1.183 ns_cs=0.254 ns_cs1=1.183
+ ns_db=0.607 ns_e2=0.329 ns_eb=0.056 ns_en=1.336 ns_enb=0.001 ns_es=0.041 ns_fb=0.328 ns_gf=0.394
+ ns_hg=0.027 ns_hs=0.001 ns_ks=1.139 ns_ksb=0.000 ns_na=0.791 ns_nb=0.598 ns_nr=0.754 ns_o2=0.328
+ ns_pdb=1.498 ns_pdi=0.001 ns_st=0.412 ns_vbias=1.413 ns_vc2=1.378 ns_vcore=1.480 ns_vr=1.185
.nodeset v(xdut.b1)={ns_b1} v(xdut.b3)={ns_b3} v(xdut.b3x)={ns_b3x} v(xdut.bs)={ns_bs}
+ v(xdut.c1)={ns_c1} v(xdut.cs)={ns_cs} v(xdut.cs1)={ns_cs1} v(xdut.db)={ns_db} v(xdut.e2)={ns_e2}
+ v(xdut.eb)={ns_eb} v(xdut.en)={ns_en} v(xdut.enb)={ns_enb} v(xdut.es)={ns_es} v(xdut.fb)={ns_fb}
+ v(xdut.gf)={ns_gf} v(xdut.hg)={ns_hg} v(xdut.hs)={ns_hs} v(xdut.ks)={ns_ks} v(xdut.ksb)={ns_ksb}
+ v(xdut.na)={ns_na} v(xdut.nb)={ns_nb} v(xdut.nr)={ns_nr} v(xdut.o2)={ns_o2} v(xdut.pdb)={ns_pdb}
+ v(xdut.pdi)={ns_pdi} v(xdut.st)={ns_st} v(xdut.vbias)={ns_vbias} v(xdut.vc2)={ns_vc2}
+ v(xdut.vcore)={ns_vcore} v(xdut.vr)={ns_vr}
.control
* Above about 62 C the kit's npn13G2 (ngspice's VBIC model) fails the first
* Newton solve from any start, even as a single device, so at 125 C that
* attempt is skipped. Under KLU the gmin steps hit singular matrices at
* thermal nodes on some extractions and samples unless every pivot is the
* largest in its column (pivrel 1), which held at all 570 operating points at
* 125 C tried on eight extractions (at 0.01, 3 of 120 failed). gmin falls by 2
* a step whenever it is stepped, which took a third fewer iterations than the
* default where the starting values are far off.
if $?temp
  if $temp > 100
    set nsnames = ( b1 b3 b3x bs c1 cs cs1 db e2 eb en enb es fb gf hg hs ks ksb na nb nr o2 pdb pdi st vbias vc2 vcore vr )
    set nshot = ( 0.687 0.699 0.683 0.686 0.959 0.089 0.960 0.656 0.259 0.099 1.199 0.035 0.056 0.258 0.338 0.020 0.002 1.178 0.001 0.601 0.605 0.693 0.258 1.497 0.001 0.331 1.315 1.333 1.463 0.958 )
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
      alterparam ns_$nsnames[$k] = $nshot[$k]
    end
    reset
  end
end
option gminfactor=2
if $?temp
  if $temp > 100
    option noopiter pivrel=1
  end
end
* 0.5 MHz steps, so index 80 is 2.44 GHz
sp lin 168 2.4e9 2.4835e9
let s11_max_db = vecmax(db(s_1_1))
let s21_db = db(s_2_1)[80]
let s21_min_db = vecmin(db(s_2_1))
let s12_max_db = vecmax(db(s_1_2))
let s22_max_db = vecmax(db(s_2_2))
print s11_max_db s21_db s21_min_db s12_max_db s22_max_db

* output impedance at 2.44 GHz, with RFIN in 50 ohm
let zout = 50 * (1 + s_2_2) / (1 - s_2_2)
let zout_re_ohm = real(zout[80])
let zout_im_ohm = imag(zout[80])
print zout_re_ohm zout_im_ohm
.endc
