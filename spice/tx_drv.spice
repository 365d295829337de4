* Segmented SST driver, eight segments on one pad

.subckt tx_drv q seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 pad VDD VSS
xs0 q seg0 pad VDD VSS tx_drv_seg
xs1 q seg1 pad VDD VSS tx_drv_seg
xs2 q seg2 pad VDD VSS tx_drv_seg
xs3 q seg3 pad VDD VSS tx_drv_seg
xs4 q seg4 pad VDD VSS tx_drv_seg
xs5 q seg5 pad VDD VSS tx_drv_seg
xs6 q seg6 pad VDD VSS tx_drv_seg
xs7 q seg7 pad VDD VSS tx_drv_seg

* wire loads
* q runs along the eight segments, about 150 um of m2
cq q VSS 25f
* output bus joining the segments, about 100 um of m3 and m4
cpad pad VSS 20f
.ends tx_drv
