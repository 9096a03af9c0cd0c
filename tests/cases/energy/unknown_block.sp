small macro with one block of each group
.subckt regfile CLK WA0 WD0 RA0_0 RA1_0 RD0_0 RD1_0 VPWR VSS
* CONTROL AND INPUT REGISTER
xcontrol CLK we_q DONE0 DONE1 ck ckb RWLEN0 RWLEN1 PCH_B0 PCH_B1 SAE0 SAEB0 SAE1 SAEB1 WWLEN WDEN
+ VPWR VSS control
xregister ck WA0 WD0 RA0_0 RA1_0 wa_q0 wd_q0 ra0_q0 ra1_q0 VPWR VSS input_register
xwdecoder wa_q0 WWLEN WWL0 VPWR VSS row_decoder
xrdecoder0 ra0_q0 RWLEN0 RWL0_0 VPWR VSS row_decoder
xrdecoder1 ra1_q0 RWLEN1 RWL1_0 VPWR VSS row_decoder
xarray WWL0 RWL0_0 RWL1_0 RBL0_0 RBL1_0 WBL0 WBLB0 VPWR VSS array
xbist ck DONE0 fail VPWR VSS bist
xwrite0 wd_q0 WDEN WBL0 WBLB0 VPWR VSS write_driver
xsense0_0 RBL0_0 PCH_B0 SAE0 SAEB0 RD0_0 spare0_0 VPWR VSS rbl_sense
xsense1_0 RBL1_0 PCH_B1 SAE1 SAEB1 spare1_0 RD1_0 VPWR VSS rbl_sense
* READ REPLICAS
xrpre0 VPWR VPWR RWLEN0 rnc0_0 rnc0_1 rnc0_2 rpre0 VPWR VSS predecoder
xrwl0 VPWR rpre0 RRWL0 VPWR VSS wordline_driver
xreplica0 RRWL0 PCH_B0 DONE0 VPWR VSS replica
xrpre1 VPWR VPWR RWLEN1 rnc1_0 rnc1_1 rnc1_2 rpre1 VPWR VSS predecoder
xrwl1 VPWR rpre1 RRWL1 VPWR VSS wordline_driver
xreplica1 RRWL1 PCH_B1 DONE1 VPWR VSS replica
* LOADS
cdecap VPWR VSS 100f
cwden WDEN VSS 5f
.ends regfile
xdut clk wa0 wd0 ra0_0 ra1_0 rd0_0 rd1_0
+ supply 0 regfile
vsupply supply 0 pwl(0 {vdd/2} 1.0n {vdd})
.save i(vsupply) v(supply)
.control
set num_threads=1
tran 0.1n 52n 0 40p uic
meas tran supply_amps avg i(vsupply) from=12n to=52n
.endc
.end
