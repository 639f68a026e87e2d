* pll_filter: series R-C with shunt C1 and the VMID preset switches
.subckt pll_filter VSS VCTRL VINT VMID PRESET params: r=1.2k c=110p c1=4.4p

* loop filter
* Sized from the ring's measured gain (13.2 GHz/V at 7 GHz, tt) and Icp = 66.7 uA:
* crossover 5.8 MHz, phase margin 64 deg with the sampling delay, -3 dB at 9.1 MHz.
R1 VCTRL VINT {r*rfactor}
C1 VINT VSS {c*cfactor}
C2 VCTRL VSS {c1*cfactor}

* preset switches
Nsw_int VINT PRESET VMID VSS nmos_rvt l=20n nf=10 nfin=20 ; 200 fins: 220 ohm at ss with 0.33 V of gate drive
Nsw_ctrl VCTRL PRESET VMID VSS nmos_rvt l=20n nfin=8 ; small, VCTRL also follows VINT through R1
.ends pll_filter
