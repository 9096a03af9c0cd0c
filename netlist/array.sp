.subckt array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12
+ RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9
+ RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6
+ RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15 RBL1_0 RBL1_1 RBL1_2 RBL1_3
+ RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15 WBL0
+ WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2
+ WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 VPWR VSS

* COLUMNS
xcol0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_0 RBL1_0 WBL0 WBLB0 VPWR VSS column
xcol1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_1 RBL1_1 WBL1 WBLB1 VPWR VSS column
xcol2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_2 RBL1_2 WBL2 WBLB2 VPWR VSS column
xcol3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_3 RBL1_3 WBL3 WBLB3 VPWR VSS column
xcol4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_4 RBL1_4 WBL4 WBLB4 VPWR VSS column
xcol5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_5 RBL1_5 WBL5 WBLB5 VPWR VSS column
xcol6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_6 RBL1_6 WBL6 WBLB6 VPWR VSS column
xcol7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_7 RBL1_7 WBL7 WBLB7 VPWR VSS column
xcol8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_8 RBL1_8 WBL8 WBLB8 VPWR VSS column
xcol9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_9 RBL1_9 WBL9 WBLB9 VPWR VSS column
xcol10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_10 RBL1_10 WBL10 WBLB10 VPWR VSS column
xcol11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_11 RBL1_11 WBL11 WBLB11 VPWR VSS column
xcol12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_12 RBL1_12 WBL12 WBLB12 VPWR VSS column
xcol13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_13 RBL1_13 WBL13 WBLB13 VPWR VSS column
xcol14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_14 RBL1_14 WBL14 WBLB14 VPWR VSS column
xcol15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0_0
+ RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13
+ RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10
+ RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0_15 RBL1_15 WBL15 WBLB15 VPWR VSS column

* BITLINE WIRES
* 45 um at 0.2 fF/um a line. RBL1 of one column runs beside RBL0 of the next, so 3 fF of
* those two lines is taken as coupling between them until the column is drawn and extracted
* with its neighbours.
cwbl0 WBL0 VSS 9f
cwblb0 WBLB0 VSS 9f
crbl0_0 RBL0_0 VSS 9f
crbl1_0 RBL1_0 VSS 6f
ccouple0 RBL1_0 RBL0_1 3f
cwbl1 WBL1 VSS 9f
cwblb1 WBLB1 VSS 9f
crbl0_1 RBL0_1 VSS 6f
crbl1_1 RBL1_1 VSS 6f
ccouple1 RBL1_1 RBL0_2 3f
cwbl2 WBL2 VSS 9f
cwblb2 WBLB2 VSS 9f
crbl0_2 RBL0_2 VSS 6f
crbl1_2 RBL1_2 VSS 6f
ccouple2 RBL1_2 RBL0_3 3f
cwbl3 WBL3 VSS 9f
cwblb3 WBLB3 VSS 9f
crbl0_3 RBL0_3 VSS 6f
crbl1_3 RBL1_3 VSS 6f
ccouple3 RBL1_3 RBL0_4 3f
cwbl4 WBL4 VSS 9f
cwblb4 WBLB4 VSS 9f
crbl0_4 RBL0_4 VSS 6f
crbl1_4 RBL1_4 VSS 6f
ccouple4 RBL1_4 RBL0_5 3f
cwbl5 WBL5 VSS 9f
cwblb5 WBLB5 VSS 9f
crbl0_5 RBL0_5 VSS 6f
crbl1_5 RBL1_5 VSS 6f
ccouple5 RBL1_5 RBL0_6 3f
cwbl6 WBL6 VSS 9f
cwblb6 WBLB6 VSS 9f
crbl0_6 RBL0_6 VSS 6f
crbl1_6 RBL1_6 VSS 6f
ccouple6 RBL1_6 RBL0_7 3f
cwbl7 WBL7 VSS 9f
cwblb7 WBLB7 VSS 9f
crbl0_7 RBL0_7 VSS 6f
crbl1_7 RBL1_7 VSS 6f
ccouple7 RBL1_7 RBL0_8 3f
cwbl8 WBL8 VSS 9f
cwblb8 WBLB8 VSS 9f
crbl0_8 RBL0_8 VSS 6f
crbl1_8 RBL1_8 VSS 6f
ccouple8 RBL1_8 RBL0_9 3f
cwbl9 WBL9 VSS 9f
cwblb9 WBLB9 VSS 9f
crbl0_9 RBL0_9 VSS 6f
crbl1_9 RBL1_9 VSS 6f
ccouple9 RBL1_9 RBL0_10 3f
cwbl10 WBL10 VSS 9f
cwblb10 WBLB10 VSS 9f
crbl0_10 RBL0_10 VSS 6f
crbl1_10 RBL1_10 VSS 6f
ccouple10 RBL1_10 RBL0_11 3f
cwbl11 WBL11 VSS 9f
cwblb11 WBLB11 VSS 9f
crbl0_11 RBL0_11 VSS 6f
crbl1_11 RBL1_11 VSS 6f
ccouple11 RBL1_11 RBL0_12 3f
cwbl12 WBL12 VSS 9f
cwblb12 WBLB12 VSS 9f
crbl0_12 RBL0_12 VSS 6f
crbl1_12 RBL1_12 VSS 6f
ccouple12 RBL1_12 RBL0_13 3f
cwbl13 WBL13 VSS 9f
cwblb13 WBLB13 VSS 9f
crbl0_13 RBL0_13 VSS 6f
crbl1_13 RBL1_13 VSS 6f
ccouple13 RBL1_13 RBL0_14 3f
cwbl14 WBL14 VSS 9f
cwblb14 WBLB14 VSS 9f
crbl0_14 RBL0_14 VSS 6f
crbl1_14 RBL1_14 VSS 6f
ccouple14 RBL1_14 RBL0_15 3f
cwbl15 WBL15 VSS 9f
cwblb15 WBLB15 VSS 9f
crbl0_15 RBL0_15 VSS 6f
crbl1_15 RBL1_15 VSS 9f

* WORDLINE WIRES
* 60 um at 0.2 fF/um, far end of each line
cwwl0 WWL0 VSS 12f
crwl0_0 RWL0_0 VSS 12f
crwl1_0 RWL1_0 VSS 12f
cwwl1 WWL1 VSS 12f
crwl0_1 RWL0_1 VSS 12f
crwl1_1 RWL1_1 VSS 12f
cwwl2 WWL2 VSS 12f
crwl0_2 RWL0_2 VSS 12f
crwl1_2 RWL1_2 VSS 12f
cwwl3 WWL3 VSS 12f
crwl0_3 RWL0_3 VSS 12f
crwl1_3 RWL1_3 VSS 12f
cwwl4 WWL4 VSS 12f
crwl0_4 RWL0_4 VSS 12f
crwl1_4 RWL1_4 VSS 12f
cwwl5 WWL5 VSS 12f
crwl0_5 RWL0_5 VSS 12f
crwl1_5 RWL1_5 VSS 12f
cwwl6 WWL6 VSS 12f
crwl0_6 RWL0_6 VSS 12f
crwl1_6 RWL1_6 VSS 12f
cwwl7 WWL7 VSS 12f
crwl0_7 RWL0_7 VSS 12f
crwl1_7 RWL1_7 VSS 12f
cwwl8 WWL8 VSS 12f
crwl0_8 RWL0_8 VSS 12f
crwl1_8 RWL1_8 VSS 12f
cwwl9 WWL9 VSS 12f
crwl0_9 RWL0_9 VSS 12f
crwl1_9 RWL1_9 VSS 12f
cwwl10 WWL10 VSS 12f
crwl0_10 RWL0_10 VSS 12f
crwl1_10 RWL1_10 VSS 12f
cwwl11 WWL11 VSS 12f
crwl0_11 RWL0_11 VSS 12f
crwl1_11 RWL1_11 VSS 12f
cwwl12 WWL12 VSS 12f
crwl0_12 RWL0_12 VSS 12f
crwl1_12 RWL1_12 VSS 12f
cwwl13 WWL13 VSS 12f
crwl0_13 RWL0_13 VSS 12f
crwl1_13 RWL1_13 VSS 12f
cwwl14 WWL14 VSS 12f
crwl0_14 RWL0_14 VSS 12f
crwl1_14 RWL1_14 VSS 12f
cwwl15 WWL15 VSS 12f
crwl0_15 RWL0_15 VSS 12f
crwl1_15 RWL1_15 VSS 12f
.ends array
