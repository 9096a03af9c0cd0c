.subckt regfile CLK WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13
+ WD14 WD15 RA0_0 RA0_1 RA0_2 RA0_3 RA1_0 RA1_1 RA1_2 RA1_3 RD0_0 RD0_1 RD0_2 RD0_3 RD0_4 RD0_5
+ RD0_6 RD0_7 RD0_8 RD0_9 RD0_10 RD0_11 RD0_12 RD0_13 RD0_14 RD0_15 RD1_0 RD1_1 RD1_2 RD1_3 RD1_4
+ RD1_5 RD1_6 RD1_7 RD1_8 RD1_9 RD1_10 RD1_11 RD1_12 RD1_13 RD1_14 RD1_15 VPWR VSS

* CONTROL AND INPUT REGISTER
xcontrol CLK we_q DONE ck ckb RWLEN0 RWLEN1 PCH_B SAE SAEB WWLEN WDEN VPWR VSS control
xregister ck WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14
+ WD15 RA0_0 RA0_1 RA0_2 RA0_3 RA1_0 RA1_1 RA1_2 RA1_3 we_q wa_q0 wa_q1 wa_q2 wa_q3 wd_q0 wd_q1
+ wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15 ra0_q0
+ ra0_q1 ra0_q2 ra0_q3 ra1_q0 ra1_q1 ra1_q2 ra1_q3 VPWR VSS input_register

* ROW DECODERS
xwdecoder wa_q0 wa_q1 wa_q2 wa_q3 WWLEN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 VPWR VSS row_decoder
xrdecoder0 ra0_q0 ra0_q1 ra0_q2 ra0_q3 RWLEN0 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6
+ RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 VPWR VSS row_decoder
xrdecoder1 ra1_q0 ra1_q1 ra1_q2 ra1_q3 RWLEN1 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6
+ RWL1_7 RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 VPWR VSS row_decoder

* ARRAY
xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7
+ RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15 RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4
+ RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3
+ WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 VPWR VSS array

* WRITE DRIVERS
xwrite0 wd_q0 WDEN WBL0 WBLB0 VPWR VSS write_driver
xwrite1 wd_q1 WDEN WBL1 WBLB1 VPWR VSS write_driver
xwrite2 wd_q2 WDEN WBL2 WBLB2 VPWR VSS write_driver
xwrite3 wd_q3 WDEN WBL3 WBLB3 VPWR VSS write_driver
xwrite4 wd_q4 WDEN WBL4 WBLB4 VPWR VSS write_driver
xwrite5 wd_q5 WDEN WBL5 WBLB5 VPWR VSS write_driver
xwrite6 wd_q6 WDEN WBL6 WBLB6 VPWR VSS write_driver
xwrite7 wd_q7 WDEN WBL7 WBLB7 VPWR VSS write_driver
xwrite8 wd_q8 WDEN WBL8 WBLB8 VPWR VSS write_driver
xwrite9 wd_q9 WDEN WBL9 WBLB9 VPWR VSS write_driver
xwrite10 wd_q10 WDEN WBL10 WBLB10 VPWR VSS write_driver
xwrite11 wd_q11 WDEN WBL11 WBLB11 VPWR VSS write_driver
xwrite12 wd_q12 WDEN WBL12 WBLB12 VPWR VSS write_driver
xwrite13 wd_q13 WDEN WBL13 WBLB13 VPWR VSS write_driver
xwrite14 wd_q14 WDEN WBL14 WBLB14 VPWR VSS write_driver
xwrite15 wd_q15 WDEN WBL15 WBLB15 VPWR VSS write_driver

* READ SENSE
* A stored 1 pulls RBL0 low and leaves RBL1 high, so port 0 takes OUTN and port 1 OUTP.
xsense0_0 RBL0_0 PCH_B SAE SAEB RD0_0 spare0_0 VPWR VSS rbl_sense
xsense0_1 RBL0_1 PCH_B SAE SAEB RD0_1 spare0_1 VPWR VSS rbl_sense
xsense0_2 RBL0_2 PCH_B SAE SAEB RD0_2 spare0_2 VPWR VSS rbl_sense
xsense0_3 RBL0_3 PCH_B SAE SAEB RD0_3 spare0_3 VPWR VSS rbl_sense
xsense0_4 RBL0_4 PCH_B SAE SAEB RD0_4 spare0_4 VPWR VSS rbl_sense
xsense0_5 RBL0_5 PCH_B SAE SAEB RD0_5 spare0_5 VPWR VSS rbl_sense
xsense0_6 RBL0_6 PCH_B SAE SAEB RD0_6 spare0_6 VPWR VSS rbl_sense
xsense0_7 RBL0_7 PCH_B SAE SAEB RD0_7 spare0_7 VPWR VSS rbl_sense
xsense0_8 RBL0_8 PCH_B SAE SAEB RD0_8 spare0_8 VPWR VSS rbl_sense
xsense0_9 RBL0_9 PCH_B SAE SAEB RD0_9 spare0_9 VPWR VSS rbl_sense
xsense0_10 RBL0_10 PCH_B SAE SAEB RD0_10 spare0_10 VPWR VSS rbl_sense
xsense0_11 RBL0_11 PCH_B SAE SAEB RD0_11 spare0_11 VPWR VSS rbl_sense
xsense0_12 RBL0_12 PCH_B SAE SAEB RD0_12 spare0_12 VPWR VSS rbl_sense
xsense0_13 RBL0_13 PCH_B SAE SAEB RD0_13 spare0_13 VPWR VSS rbl_sense
xsense0_14 RBL0_14 PCH_B SAE SAEB RD0_14 spare0_14 VPWR VSS rbl_sense
xsense0_15 RBL0_15 PCH_B SAE SAEB RD0_15 spare0_15 VPWR VSS rbl_sense
xsense1_0 RBL1_0 PCH_B SAE SAEB spare1_0 RD1_0 VPWR VSS rbl_sense
xsense1_1 RBL1_1 PCH_B SAE SAEB spare1_1 RD1_1 VPWR VSS rbl_sense
xsense1_2 RBL1_2 PCH_B SAE SAEB spare1_2 RD1_2 VPWR VSS rbl_sense
xsense1_3 RBL1_3 PCH_B SAE SAEB spare1_3 RD1_3 VPWR VSS rbl_sense
xsense1_4 RBL1_4 PCH_B SAE SAEB spare1_4 RD1_4 VPWR VSS rbl_sense
xsense1_5 RBL1_5 PCH_B SAE SAEB spare1_5 RD1_5 VPWR VSS rbl_sense
xsense1_6 RBL1_6 PCH_B SAE SAEB spare1_6 RD1_6 VPWR VSS rbl_sense
xsense1_7 RBL1_7 PCH_B SAE SAEB spare1_7 RD1_7 VPWR VSS rbl_sense
xsense1_8 RBL1_8 PCH_B SAE SAEB spare1_8 RD1_8 VPWR VSS rbl_sense
xsense1_9 RBL1_9 PCH_B SAE SAEB spare1_9 RD1_9 VPWR VSS rbl_sense
xsense1_10 RBL1_10 PCH_B SAE SAEB spare1_10 RD1_10 VPWR VSS rbl_sense
xsense1_11 RBL1_11 PCH_B SAE SAEB spare1_11 RD1_11 VPWR VSS rbl_sense
xsense1_12 RBL1_12 PCH_B SAE SAEB spare1_12 RD1_12 VPWR VSS rbl_sense
xsense1_13 RBL1_13 PCH_B SAE SAEB spare1_13 RD1_13 VPWR VSS rbl_sense
xsense1_14 RBL1_14 PCH_B SAE SAEB spare1_14 RD1_14 VPWR VSS rbl_sense
xsense1_15 RBL1_15 PCH_B SAE SAEB spare1_15 RD1_15 VPWR VSS rbl_sense

* READ REPLICA
* One replica row times both ports, through a wordline driver of its own with its predecoded
* inputs held high.
xrwl VPWR VPWR RWLEN0 RRWL VPWR VSS wordline_driver
xreplica RRWL PCH_B DONE VPWR VSS replica

.ends regfile
