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

* WIRES
* The bitlines and the wordline segments over each column come with the extracted column. The
* edge shield leaves about 1 aF between RBL1 and the next column's RBL0 (two columns abutted and
* extracted), so no coupling between columns is added.
.ends array
