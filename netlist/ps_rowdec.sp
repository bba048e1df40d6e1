.subckt ps_rowdec A0 A0B A1 A1B A2 A2B A3 A3B WLEN CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

* predecode A1 A0
xna0 A1B A0B na0 VDDP VDD VSS ps_nand2
xna1 A1B A0 na1 VDDP VDD VSS ps_nand2
xna2 A1 A0B na2 VDDP VDD VSS ps_nand2
xna3 A1 A0 na3 VDDP VDD VSS ps_nand2
xia0 na0 PA0 VDDP VDD VSS ps_wldrv
xia1 na1 PA1 VDDP VDD VSS ps_wldrv
xia2 na2 PA2 VDDP VDD VSS ps_wldrv
xia3 na3 PA3 VDDP VDD VSS ps_wldrv

* predecode A3 A2
xnb0 A3B A2B nb0 VDDP VDD VSS ps_nand2
xnb1 A3B A2 nb1 VDDP VDD VSS ps_nand2
xnb2 A3 A2B nb2 VDDP VDD VSS ps_nand2
xnb3 A3 A2 nb3 VDDP VDD VSS ps_nand2
xib0 nb0 PB0 VDDP VDD VSS ps_wldrv
xib1 nb1 PB1 VDDP VDD VSS ps_wldrv
xib2 nb2 PB2 VDDP VDD VSS ps_wldrv
xib3 nb3 PB3 VDDP VDD VSS ps_wldrv

* rows
xsel0 WLEN PA0 PB0 wlb0 VDDP VDD VSS ps_nand3
xdrv0 wlb0 WL0 VDDP VDD VSS ps_wldrv
xclamp0 WL0 CLAMP VSS ps_wlclamp

xsel1 WLEN PA1 PB0 wlb1 VDDP VDD VSS ps_nand3
xdrv1 wlb1 WL1 VDDP VDD VSS ps_wldrv
xclamp1 WL1 CLAMP VSS ps_wlclamp

xsel2 WLEN PA2 PB0 wlb2 VDDP VDD VSS ps_nand3
xdrv2 wlb2 WL2 VDDP VDD VSS ps_wldrv
xclamp2 WL2 CLAMP VSS ps_wlclamp

xsel3 WLEN PA3 PB0 wlb3 VDDP VDD VSS ps_nand3
xdrv3 wlb3 WL3 VDDP VDD VSS ps_wldrv
xclamp3 WL3 CLAMP VSS ps_wlclamp

xsel4 WLEN PA0 PB1 wlb4 VDDP VDD VSS ps_nand3
xdrv4 wlb4 WL4 VDDP VDD VSS ps_wldrv
xclamp4 WL4 CLAMP VSS ps_wlclamp

xsel5 WLEN PA1 PB1 wlb5 VDDP VDD VSS ps_nand3
xdrv5 wlb5 WL5 VDDP VDD VSS ps_wldrv
xclamp5 WL5 CLAMP VSS ps_wlclamp

xsel6 WLEN PA2 PB1 wlb6 VDDP VDD VSS ps_nand3
xdrv6 wlb6 WL6 VDDP VDD VSS ps_wldrv
xclamp6 WL6 CLAMP VSS ps_wlclamp

xsel7 WLEN PA3 PB1 wlb7 VDDP VDD VSS ps_nand3
xdrv7 wlb7 WL7 VDDP VDD VSS ps_wldrv
xclamp7 WL7 CLAMP VSS ps_wlclamp

xsel8 WLEN PA0 PB2 wlb8 VDDP VDD VSS ps_nand3
xdrv8 wlb8 WL8 VDDP VDD VSS ps_wldrv
xclamp8 WL8 CLAMP VSS ps_wlclamp

xsel9 WLEN PA1 PB2 wlb9 VDDP VDD VSS ps_nand3
xdrv9 wlb9 WL9 VDDP VDD VSS ps_wldrv
xclamp9 WL9 CLAMP VSS ps_wlclamp

xsel10 WLEN PA2 PB2 wlb10 VDDP VDD VSS ps_nand3
xdrv10 wlb10 WL10 VDDP VDD VSS ps_wldrv
xclamp10 WL10 CLAMP VSS ps_wlclamp

xsel11 WLEN PA3 PB2 wlb11 VDDP VDD VSS ps_nand3
xdrv11 wlb11 WL11 VDDP VDD VSS ps_wldrv
xclamp11 WL11 CLAMP VSS ps_wlclamp

xsel12 WLEN PA0 PB3 wlb12 VDDP VDD VSS ps_nand3
xdrv12 wlb12 WL12 VDDP VDD VSS ps_wldrv
xclamp12 WL12 CLAMP VSS ps_wlclamp

xsel13 WLEN PA1 PB3 wlb13 VDDP VDD VSS ps_nand3
xdrv13 wlb13 WL13 VDDP VDD VSS ps_wldrv
xclamp13 WL13 CLAMP VSS ps_wlclamp

xsel14 WLEN PA2 PB3 wlb14 VDDP VDD VSS ps_nand3
xdrv14 wlb14 WL14 VDDP VDD VSS ps_wldrv
xclamp14 WL14 CLAMP VSS ps_wlclamp

xsel15 WLEN PA3 PB3 wlb15 VDDP VDD VSS ps_nand3
xdrv15 wlb15 WL15 VDDP VDD VSS ps_wldrv
xclamp15 WL15 CLAMP VSS ps_wlclamp

.ends
