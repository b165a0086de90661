.subckt havenref VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IREF
xcore VDD VSS ptat_mg ctat_mg ptat_v ctat_v ptat_r ctat_r ptat_tail ctat_tail VREF IREF ts0 ts1 ts2 scct_core
xota_ptat ptat_mg ptat_cg ptat_o1 ptat_v ptat_r ptat_tail en_on VSS ota
xota_ctat ctat_mg ctat_cg ctat_o1 ctat_v ctat_r ctat_tail en_on VSS ota
xres ptat_r ctat_r VREF VSS res_bank
xtrim VDD VSS TRIM0 TRIM1 TRIM2 ts0 ts1 ts2 trim
xstart VDD VSS en_on en_off ptat_mg ptat_cg ctat_mg ctat_cg startup
xenable VDD VSS EN en_on en_off ptat_o1 ptat_cg ptat_mg ctat_o1 ctat_cg ctat_mg enable

* ESTIMATED WIRE LOADS
* The mirror gate buses lie inside the drawn core and come with its extraction.
cw_ptat_r ptat_r VSS 20f
cw_ctat_r ctat_r VSS 20f
cw_ptat_v ptat_v VSS 10f
cw_ctat_v ctat_v VSS 10f
cw_ptat_cg ptat_cg VSS 10f
cw_ctat_cg ctat_cg VSS 10f
cw_vref VREF VSS 30f
cw_iref IREF VSS 20f
cw_en en_on VSS 20f
cw_en_off en_off VSS 20f
.ends havenref
