* pll_filter: series R-C with shunt C1 and the VMID preset switches
.subckt pll_filter VSS VCTRL VINT VMID PRESET params: r=1.2k c=110p c1=4.4p

* loop filter
* Sized by hand from the ring's gain in band 12 (13.2 GHz/V at 7 GHz, tt) and Icp = 70 uA, with
* a 2 ns sampling delay: crossover 6.1 MHz, phase margin 63 deg, closed-loop -3 dB at 9.6 MHz.
R1 VCTRL VINT {r*rfactor}
C1 VINT VSS {c*cfactor}
C2 VCTRL VSS {c1*cfactor}

* preset switches
Nsw_int VINT PRESET VMID VSS nmos_rvt l=20n nf=10 nfin=20 ; 200 fins: 220 ohm at ss with 0.33 V of gate drive
Nsw_ctrl VCTRL PRESET VMID VSS nmos_rvt l=20n nfin=8 ; small, VCTRL also follows VINT through R1
.ends pll_filter
