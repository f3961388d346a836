* Next stages of sdm_bias: both integrators, the comparator and both DACs, with the input driver
.subckt bias_loads VCMO VDS1 VDS2 VS OCM1 OCM2 VTH VTL VBN1 VBN2 IB1 IB2 RST1 RST2 BYP VDD VSS

* input driver, common mode taken from VCMO, 1 kohm per side
ecm vin_drv VSS VCMO VSS 1
rinp vin_drv vinp 1k
rinn vin_drv vinn 1k
cinp vinp VSS 1p
cinn vinn VSS 1p

* loop blocks, clock stopped
x1 vinp vinn o1p o1n VDS1 VS OCM1 VTH VTL RST1 VSS VSS IB1 VDD VSS sdm_int1
x2 o1p o1n o2p o2n VDS2 OCM2 RST2 IB2 VDD VSS sdm_int2
xcomp VSS RST1 o2p o2n o1p o1n VSS q qb VDD VSS sdm_comp

* both switches of each DAC on, so that each tail splits evenly between the outputs
xdac1 o1p o1n VSS VSS VSS BYP VBN1 VDD VSS sdm_dac1
xdac2 o2p o2n VSS VSS VSS BYP VBN2 VDD VSS sdm_dac2

* estimated wire loads
cw1p o1p VSS 15f
cw1n o1n VSS 15f
cw2p o2p VSS 10f
cw2n o2n VSS 10f
cwvds VDS1 VSS 10f
cwvds2 VDS2 VSS 10f
cwvs VS VSS 10f
cwocm OCM1 VSS 15f
cwbn1 VBN1 VSS 5f
cwbn2 VBN2 VSS 5f
.ends bias_loads
