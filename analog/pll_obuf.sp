* pll_obuf: tapered inverter chain from CKO to the clock output

.subckt pll_obuf VDD VSS A Y

Np1 y1 A VDD VDD pmos_lvt l=20n nfin=6 ; 6 fins: a light load on CKO
Nn1 y1 A VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the pMOS
Np2 Y y1 VDD VDD pmos_lvt l=20n nf=3 nfin=8 ; 24 fins: fan-out of four from the first stage, into 20 fF rail to rail at ss
Nn2 Y y1 VSS VSS nmos_lvt l=20n nf=2 nfin=6 ; 12 fins: settles Y low within the short half cycle at ss

Cw_y1 y1 VSS {cwire}
.ends pll_obuf
