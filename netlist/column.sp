.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12
+ RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9
+ RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 RBL0 RBL1 WBL WBLB VPWR VSS
xcell0 WWL0 RWL0_0 RWL1_0 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell1 WWL1 RWL0_1 RWL1_1 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell2 WWL2 RWL0_2 RWL1_2 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell3 WWL3 RWL0_3 RWL1_3 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell4 WWL4 RWL0_4 RWL1_4 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell5 WWL5 RWL0_5 RWL1_5 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell6 WWL6 RWL0_6 RWL1_6 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell7 WWL7 RWL0_7 RWL1_7 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell8 WWL8 RWL0_8 RWL1_8 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell9 WWL9 RWL0_9 RWL1_9 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell10 WWL10 RWL0_10 RWL1_10 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell11 WWL11 RWL0_11 RWL1_11 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell12 WWL12 RWL0_12 RWL1_12 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell13 WWL13 RWL0_13 RWL1_13 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell14 WWL14 RWL0_14 RWL1_14 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
xcell15 WWL15 RWL0_15 RWL1_15 WBL WBLB RBL0 RBL1 VPWR VSS bitcell
.ends column
