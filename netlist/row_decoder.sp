.subckt row_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* PREDECODERS
xlower A0 A1 VDD low0 low1 low2 low3 VDD VSS predecoder
xupper A2 A3 VDD up0 up1 up2 up3 VDD VSS predecoder

* PREDECODE WIRES
* The predecoders sit below row 0. EN and a lower line run the full 45 um of the decoder, and
* upper line k only as far as row 4k+3.
cen EN VSS 9f
clow0 low0 VSS 9f
clow1 low1 VSS 9f
clow2 low2 VSS 9f
clow3 low3 VSS 9f
cup0 up0 VSS 3f
cup1 up1 VSS 5f
cup2 up2 VSS 7f
cup3 up3 VSS 9f

* WORDLINE DRIVERS
xdriver0 low0 up0 EN WL0 VDD VSS wordline_driver
xdriver1 low1 up0 EN WL1 VDD VSS wordline_driver
xdriver2 low2 up0 EN WL2 VDD VSS wordline_driver
xdriver3 low3 up0 EN WL3 VDD VSS wordline_driver
xdriver4 low0 up1 EN WL4 VDD VSS wordline_driver
xdriver5 low1 up1 EN WL5 VDD VSS wordline_driver
xdriver6 low2 up1 EN WL6 VDD VSS wordline_driver
xdriver7 low3 up1 EN WL7 VDD VSS wordline_driver
xdriver8 low0 up2 EN WL8 VDD VSS wordline_driver
xdriver9 low1 up2 EN WL9 VDD VSS wordline_driver
xdriver10 low2 up2 EN WL10 VDD VSS wordline_driver
xdriver11 low3 up2 EN WL11 VDD VSS wordline_driver
xdriver12 low0 up3 EN WL12 VDD VSS wordline_driver
xdriver13 low1 up3 EN WL13 VDD VSS wordline_driver
xdriver14 low2 up3 EN WL14 VDD VSS wordline_driver
xdriver15 low3 up3 EN WL15 VDD VSS wordline_driver
.ends row_decoder
