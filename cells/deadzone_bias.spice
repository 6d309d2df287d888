* Deadzone bias for both ring amplifiers
.subckt deadzone_bias VDZN VDZP PDA PDAB VDD VSS

* self-biased replica of the input inverter
* Both control voltages follow the inverter's own trip current, so the settled deadzone holds over process and temperature.
xsr RSRC PDA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the replica in power-down
xrp TRIP TRIP RSRC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as the input inverter and its diode load, so the same trip point
xrn TRIP TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd TRIP PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns both copies off in power-down

* VDZN: PMOS copy of the middle-stage pull-up into an NMOS diode
xsn NSRC PDA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the branch in power-down
xmp VDZN TRIP NSRC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the middle-stage pull-up, about 30 uA at tt
xdn VDZN VDZN NFOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same length as the starving NMOS
xdns NFOOT PDAB VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ scaled copy of the P2 switch under the starving NMOS

* VDZP: NMOS copy of the middle-stage pull-down into a PMOS diode
xsp PSRC PDAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the branch in power-down
xmn VDZP TRIP PSRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the middle-stage pull-down
xdps PFOOT PDA VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.1 as=1.1 pd=8.18 ps=8.18 $ scaled copy of the P2 switch over the starving PMOS
xdp VDZP VDZP PFOOT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same length as the starving PMOS

* power-down levels: VDZN at VDD and VDZP at VSS, both starving devices fully on
* Left floating, the two nodes keep what their capacitors hold, and after a power-up that is VSS
* and VDD, both starving devices off; the copy currents then take about 200 ns to charge them up
* at ss_cold. From the on side each diode pulls its node back with many times its working current.
xcln VDZN PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes 2 pF most of the way to VDD within 50 ns of power-up at ss_cold
xclp VDZP PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same for VDZP to VSS

* decoupling, kept in power-down
xcn VDZN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF against the P2 kick; more slows the wake at ss_cold
xcp VDZP VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF against the P2 kick
.ends deadzone_bias
