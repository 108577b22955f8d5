* path for the device enumeration of the mismatch bench

.subckt pair inp inn out vdd vss
N1 out inp tail vss nmos_slvt l=20n nfin=4 m=2
N2 vdd inn tail vss nmos_slvt l=20n nfin=4 m=2
R1 vdd out {2k * rscale}
.ends pair

.subckt stage in out vdd vss gain=2
xamp in in out vdd vss pair
+ w={gain * 2}
N1 out in vdd vdd pmos_lvt l=20n nfin=2 m=1
C1 out vss {5f * cscale}
.ends stage

.subckt chain in out vdd vss
xfirst in mid vdd vss stage gain={1 + 1}
xsecond mid out vdd vss stage
.ends chain
