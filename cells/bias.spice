* bias: constant-gm (beta-multiplier) current reference with start-up, four 10 uA PMOS outputs.
* Ports: ib1 ib2 ibd ibc (PMOS mirror outputs, each sources 10 uA into a consumer's
* diode-connected NMOS), vdd vss.
* Core: I = 2/(un*Cox*(W/L)1*R^2) * (1 - 1/sqrt(K))^2 with K = 4, i.e. I = 1/(2*un*Cox*(W/L)1*R^2):
* gm of the unit NMOS is 2/R times (1-1/sqrt(K)), set by the kit's 300 ohm/sq poly resistor.
* Start-up: a weak always-on PMOS holds node sx high while the core is off; sx turns on the
* injection NMOS that pulls the PMOS gate line pb low, which forces current into both core
* branches. Once the core runs, an NMOS copy of the core current pulls sx to vss and the
* injection device is off (its leakage is the only disturbance).
* Measured while designing (schematic, signoff sim of a characterisation deck; each output into a 2/1
* diode): 9.95 uA at tt (9.69 at 1.62 V, 10.14 at 1.98 V),
* 9.75 at ss_hot, 6.53 at ss_cold, 10.33 at ff_cold; supply 60 uA at tt with all four outputs.
.subckt bias ib1 ib2 ibd ibc vdd vss
* --- PMOS mirror, all devices alike: W/L = 16/4 runs at Vsg 1.3 V (tt) and about 0.3 V of
* overdrive at 10 uA, so the outputs stay saturated down to Vsd = 0.72 V (1.62 V supply, 0.9 V
* consumer diode); L = 4 um holds the output current within 0.35 % over the consumers'
* 0.5-0.9 V diode voltages at every corner.
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* --- NMOS pair: M1 the unit (W/L = 4/2, moderate inversion at 10 uA), M2 = four units in
* parallel (K = 4) as separate instances for matching; L = 2 um for low channel-length error.
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2a pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2b pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2c pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2d pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* --- R: 300 ohm/sq high-resistance poly, about 8.5 kohm; 1.41 um wide for matching and low CD
* error; its length sets 10 uA at tt
xr1 nr vss vss sky130_fd_pr__res_high_po w=1.41 l=36
* --- outputs: copies of M3 (1:1), 10 uA each
xmo1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmo2 ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmod ibd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmoc ibc pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* --- start-up
* weak pull-up of sx: W/L = 0.42/20, always on: 0.3-1 uA over the corners
xms3 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* sense: a unit copy of M1; its 10 uA capability overrides the pull-up, so sx sits at 4-8 mV once
* running and the injection device is off
xms2 sx nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* injection: pulls the PMOS gate line low while sx is high (core off)
xms1 pb sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends bias
