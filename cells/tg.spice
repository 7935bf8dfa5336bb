* tg: bottom-plate switch of the integrators, an lvt transmission gate.
* Ports: a b (the switched path), en enb (control and its complement), vdd vss (bodies).
* Sizes: the worst on-resistance is mid-range (0.8-1.0 V) at ss, 1.62 V, -40 C, where the
* lvt nfet has Vgs 0.6-0.8 V and the lvt pfet Vsg 0.6-0.8 V; both are needed there. The budget is
* 10 kOhm over 0.3-1.3 V, which keeps the 1.2 pF extra capacitor's RC (2 switches) under 25 ns,
* 7 time constants in a 185 ns phase.
.subckt tg a b en enb vdd vss
* nfet lvt at minimum length: most gm per area at low overdrive
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pfet lvt at its minimum length 0.35 um; 3x the width for the hole mobility
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends tg
