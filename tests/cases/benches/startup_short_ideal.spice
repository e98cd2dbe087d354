* Supply current and device voltages driven by VCC, PD and the run length, for the short start-up cases
.subckt lna_feedback RFIN RFOUT PD VCC GND

* case markers: PD is high after 10 us only in pdramp10u; slow_mid is
* 4 x (1 - x) of x = V(VCC) / vdd after 20 us, which only the 100 us ramp
* reaches, so it peaks at 1 halfway up that ramp and is 0 at its end
Vmid mid GND pwl(0 0 10u 0 10.001u 1)
Vlate late GND pwl(0 0 20u 0 20.001u 1)
Bwindow slow_mid GND V = V(late) * 4 * (V(VCC) / {vdd}) * (1 - V(VCC) / {vdd})

* partial-dip marker: ldip3 is set only in the run of the partial dips, so
* part is 1 from the return of its third dip and 0 in every other run, and
* part_decay falls from 1 there with tau_part
Bpart part GND V = {ldip3 / 0.6} * (time > {tdip3 + 2 * edip3 + wdip3})
Bpart_decay part_decay GND V = V(part) * exp(({tdip3 + 2 * edip3 + wdip3} - time) / {tau_part})

* PD and VCC through first-order lags; pd_slow follows PD with VCC up and
* reaches its end only in the power-down operating point, never in the transients
Epd pd_copy GND PD GND 1
Rpd_lag pd_copy pd_lag 1k
Cpd_lag pd_lag GND {tau_pd * 1e-3}
Bpd_both pd_both GND V = V(PD) * V(VCC) / {vdd}
Rpd_slow pd_both pd_slow 1k
Cpd_slow pd_slow GND {tau_dc * 1e-3}

* supply current
Bidd VCC GND I = V(VCC) / {r0} + {g_pd} * V(pd_lag) + {i_mid} * V(mid) + {i_part} * V(part_decay)

* npn13G2 collector to emitter
Bq1 c1 GND V = {q1_vcc} * V(VCC) / {vdd} + {q1_pd} * V(PD) / {vdd} + {q1_slow} * V(slow_mid) + {q1_mid} * V(mid) * V(PD) / {vdd} + {q1_dc} * V(pd_slow) / {vdd} + {q1_part} * V(part)
Bq2 vc2 e2 V = {q2_vcc} * V(VCC) / {vdd} + {q2_pd} * V(PD) / {vdd} + {q2_slow} * V(slow_mid) + {q2_mid} * V(mid) * V(PD) / {vdd} + {q2_dc} * V(pd_slow) / {vdd} + {q2_part} * V(part)
Bq3 b3 GND V = {q3_vcc} * V(VCC) / {vdd} + {q3_pd} * V(PD) / {vdd} + {q3_slow} * V(slow_mid) + {q3_mid} * V(mid) * V(PD) / {vdd} + {q3_dc} * V(pd_slow) / {vdd} + {q3_part} * V(part)
Bqa na GND V = {qa_vcc} * V(VCC) / {vdd} + {qa_pd} * V(PD) / {vdd} + {qa_slow} * V(slow_mid) + {qa_mid} * V(mid) * V(PD) / {vdd} + {qa_dc} * V(pd_slow) / {vdd} + {qa_part} * V(part)
Bqb nb eb V = {qb_vcc} * V(VCC) / {vdd} + {qb_pd} * V(PD) / {vdd} + {qb_slow} * V(slow_mid) + {qb_mid} * V(mid) * V(PD) / {vdd} + {qb_dc} * V(pd_slow) / {vdd} + {qb_part} * V(part)
Bqs cs es V = {qs_vcc} * V(VCC) / {vdd} + {qs_pd} * V(PD) / {vdd} + {qs_slow} * V(slow_mid) + {qs_mid} * V(mid) * V(PD) / {vdd} + {qs_dc} * V(pd_slow) / {vdd} + {qs_part} * V(part)
Veb eb GND 0.5
Ves es GND 0.4

* sg13_lv drain and gate
Be2 e2 GND V = {e2_vcc} * V(VCC) / {vdd} + {e2_pd} * V(PD) / {vdd} + {e2_slow} * V(slow_mid) + {e2_mid} * V(mid) * V(PD) / {vdd} + {e2_dc} * V(pd_slow) / {vdd} + {e2_part} * V(part)
Bgf gf GND V = {gf_vcc} * V(VCC) / {vdd} + {gf_pd} * V(PD) / {vdd} + {gf_slow} * V(slow_mid) + {gf_mid} * V(mid) * V(PD) / {vdd} + {gf_dc} * V(pd_slow) / {vdd} + {gf_part} * V(part)

Rin RFIN GND 50
Rout RFOUT GND 50
.ends
