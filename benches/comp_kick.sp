comp_kick: the comparator on the second integrator's held output: kickback, memory and dynamic offset
.include $ROOT/cells/window.spice

* two slices of the modulator's v2 node, each an int2 (signoff's extracted netlist) with the window
* detector, wiring and its own bias, supply and reference feeds: d with the comparator clocked by p1
* and the gain control, r with the same comparator's clock held at vss. v2d - v2r is the
* comparator's own disturbance (kickback and its supply current); the v1 and dac sequence is the
* bench's, so v2 does not depend on the decisions

vsup vsrc 0 pwl(0 0 1u {vdd})
rsupd vsrc vddd 1
rsupr vsrc vddr 1
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
vcm vcms 0 {vcm}
rrpd vrps vrefp_d 100
rrnd vrns vrefn_d 100
rcmd vcms vcm_d 100
rrpr vrps vrefp_r 100
rrnr vrns vrefn_r 100
rcmr vcms vcm_r 100
* phi1 as in benches/mod_dc.sp
vphi1 phi1s 0 pwl(0 0 0.5n {vdd/2} 0.75n {0.75*vdd} 1n {vdd} 1.25n {vdd} 1.5n {vdd} 2n {vdd} 3n {vdd} 186n {vdd} 187n 0 390.625n 0) r=0 td=1u
vphi2 phi2s 0 pulse(0 {vdd} {1u+195.3125n} 1n 1n 185n 390.625n)
rphi1 phi1s phi1 200
rphi2 phi2s phi2 200
vrst rsts 0 pwl(0 0 1u {vdd} 3968.75n {vdd} 3969.75n 0)
rrst rsts rst 200
vaen aens 0 0
raen aens aen 200

* the first integrator's output, about vcm, changed mid-p2: v2 steps by (7/12) v1 - y/6 to the
* sequence of held values (8 cycles of rst, 5 of start, memory at +-10 mV after -+400 mV three
* times, 23 values from -30 to +30 mV after -400 mV and after +400 mV, a staircase -8..+8..-8 mV)
vv1p v1ps vcms pwl(
+ 0 0 4027.3438n 0 4028.3437n 0.0285714 4417.9688n 0.0285714 4418.9688n -0.2 4808.5938n -0.2
+ 4809.5937n 0.2 5199.2188n 0.2 5200.2187n -0.371429 5589.8438n -0.371429 5590.8438n 0.208571
+ 5980.4688n 0.208571 5981.4688n 0.191429 6371.0937n 0.191429 6372.0937n -0.208571
+ 6761.7188n -0.208571 6762.7187n -0.191429 7152.3438n -0.191429 7153.3437n 0.208571
+ 7542.9688n 0.208571 7543.9688n 0.191429 7933.5938n 0.191429 7934.5938n -0.208571
+ 8324.2188n -0.208571 8325.2188n -0.191429 8714.8438n -0.191429 8715.8438n 0.208571
+ 9105.4688n 0.208571 9106.4688n 0.191429 9496.0938n 0.191429 9497.0938n -0.208571
+ 9886.7188n -0.208571 9887.7188n -0.191429 10277.3438n -0.191429 10278.3438n 0.174286
+ 10667.9688n 0.174286 10668.9688n -0.174286 11058.5938n -0.174286 11059.5938n 0.179429
+ 11449.2188n 0.179429 11450.2188n -0.179429 11839.8438n -0.179429 11840.8438n 0.184571
+ 12230.4688n 0.184571 12231.4688n -0.184571 12621.0938n -0.184571 12622.0938n 0.188
+ 13011.7188n 0.188 13012.7188n -0.188 13402.3438n -0.188 13403.3438n 0.190571
+ 13792.9688n 0.190571 13793.9688n -0.190571 14183.5938n -0.190571 14184.5938n 0.193143
+ 14574.2188n 0.193143 14575.2188n -0.193143 14964.8438n -0.193143 14965.8438n 0.194857
+ 15355.4688n 0.194857 15356.4688n -0.194857 15746.0938n -0.194857 15747.0937n 0.196571
+ 16136.7188n 0.196571 16137.7188n -0.196571 16527.3438n -0.196571 16528.3438n 0.197429
+ 16917.9688n 0.197429 16918.9688n -0.197429 17308.5938n -0.197429 17309.5938n 0.198286
+ 17699.2188n 0.198286 17700.2188n -0.198286 18089.8438n -0.198286 18090.8438n 0.199143
+ 18480.4688n 0.199143 18481.4688n -0.199143 18871.0938n -0.199143 18872.0938n 0.2
+ 19261.7188n 0.2 19262.7188n -0.2 19652.3438n -0.2 19653.3438n 0.200857 20042.9688n 0.200857
+ 20043.9688n -0.200857 20433.5938n -0.200857 20434.5938n 0.201714 20824.2188n 0.201714
+ 20825.2188n -0.201714 21214.8438n -0.201714 21215.8438n 0.202571 21605.4688n 0.202571
+ 21606.4688n -0.202571 21996.0938n -0.202571 21997.0938n 0.203429 22386.7188n 0.203429
+ 22387.7188n -0.203429 22777.3438n -0.203429 22778.3438n 0.205143 23167.9688n 0.205143
+ 23168.9688n -0.205143 23558.5938n -0.205143 23559.5938n 0.206857 23949.2188n 0.206857
+ 23950.2188n -0.206857 24339.8438n -0.206857 24340.8438n 0.209429 24730.4688n 0.209429
+ 24731.4688n -0.209429 25121.0938n -0.209429 25122.0938n 0.212 25511.7188n 0.212
+ 25512.7188n -0.212 25902.3438n -0.212 25903.3438n 0.215429 26292.9688n 0.215429
+ 26293.9688n -0.215429 26683.5938n -0.215429 26684.5938n 0.220571 27074.2188n 0.220571
+ 27075.2188n -0.220571 27464.8438n -0.220571 27465.8438n 0.225714 27855.4688n 0.225714
+ 27856.4688n 0.174286 28246.0938n 0.174286 28247.0938n -0.225714 28636.7188n -0.225714
+ 28637.7188n 0.225714 29027.3438n 0.225714 29028.3438n -0.220571 29417.9688n -0.220571
+ 29418.9688n 0.220571 29808.5938n 0.220571 29809.5938n -0.215429 30199.2188n -0.215429
+ 30200.2188n 0.215429 30589.8437n 0.215429 30590.8438n -0.212 30980.4687n -0.212
+ 30981.4687n 0.212 31371.0938n 0.212 31372.0938n -0.209429 31761.7187n -0.209429
+ 31762.7188n 0.209429 32152.3437n 0.209429 32153.3437n -0.206857 32542.9687n -0.206857
+ 32543.9687n 0.206857 32933.5938n 0.206857 32934.5938n -0.205143 33324.2187n -0.205143
+ 33325.2188n 0.205143 33714.8438n 0.205143 33715.8438n -0.203429 34105.4688n -0.203429
+ 34106.4688n 0.203429 34496.0937n 0.203429 34497.0938n -0.202571 34886.7188n -0.202571
+ 34887.7188n 0.202571 35277.3438n 0.202571 35278.3438n -0.201714 35667.9687n -0.201714
+ 35668.9687n 0.201714 36058.5938n 0.201714 36059.5938n -0.200857 36449.2187n -0.200857
+ 36450.2188n 0.200857 36839.8437n 0.200857 36840.8437n -0.2 37230.4688n -0.2 37231.4688n 0.2
+ 37621.0937n 0.2 37622.0938n -0.199143 38011.7187n -0.199143 38012.7187n 0.199143
+ 38402.3438n 0.199143 38403.3438n -0.198286 38792.9687n -0.198286 38793.9688n 0.198286
+ 39183.5937n 0.198286 39184.5937n -0.197429 39574.2188n -0.197429 39575.2188n 0.197429
+ 39964.8437n 0.197429 39965.8438n -0.196571 40355.4688n -0.196571 40356.4688n 0.196571
+ 40746.0938n 0.196571 40747.0938n -0.194857 41136.7187n -0.194857 41137.7188n 0.194857
+ 41527.3438n 0.194857 41528.3438n -0.193143 41917.9688n -0.193143 41918.9688n 0.193143
+ 42308.5937n 0.193143 42309.5938n -0.190571 42699.2188n -0.190571 42700.2188n 0.190571
+ 43089.8438n 0.190571 43090.8438n -0.188 43480.4687n -0.188 43481.4688n 0.188
+ 43871.0938n 0.188 43872.0938n -0.184571 44261.7187n -0.184571 44262.7188n 0.184571
+ 44652.3437n 0.184571 44653.3437n -0.179429 45042.9688n -0.179429 45043.9688n 0.179429
+ 45433.5937n 0.179429 45434.5938n -0.174286 45824.2187n -0.174286 45825.2187n -0.175429
+ 46214.8438n -0.175429 46215.8438n 0.144571 46605.4687n 0.144571 46606.4688n -0.141143
+ 46996.0937n -0.141143 46997.0937n 0.143714 47386.7188n 0.143714 47387.7188n -0.142
+ 47777.3437n -0.142 47778.3438n 0.143714 48167.9688n 0.143714 48168.9688n -0.142
+ 48558.5938n -0.142 48559.5938n 0.143714 48949.2187n 0.143714 48950.2188n -0.142
+ 49339.8438n -0.142 49340.8438n 0.143714 49730.4688n 0.143714 49731.4688n -0.142
+ 50121.0937n -0.142 50122.0938n 0.144571 50511.7188n 0.144571 50512.7188n -0.141143
+ 50902.3438n -0.141143 50903.3438n 0.142857 51292.9687n 0.142857 51293.9688n -0.144571
+ 51683.5938n -0.144571 51684.5938n 0.141143 52074.2188n 0.141143 52075.2188n -0.143714
+ 52464.8437n -0.143714 52465.8437n 0.142 52855.4688n 0.142 52856.4688n -0.143714
+ 53246.0937n -0.143714 53247.0938n 0.142 53636.7187n 0.142 53637.7187n -0.143714
+ 54027.3438n -0.143714 54028.3438n 0.142 54417.9687n 0.142 54418.9688n -0.143714
+ 54808.5938n -0.143714 54809.5938n 0.142 55199.2188n 0.142 55200.2188n -0.144571
+ 55589.8437n -0.144571 55590.8438n 0.141143 55980.4688n 0.141143 55981.4688n -0.136
+ 56371.0938n -0.136 56372.0938n 0)
vv1n v1ns vcms pwl(
+ 0 -0 4027.3438n -0 4028.3437n -0.0285714 4417.9688n -0.0285714 4418.9688n 0.2 4808.5938n 0.2
+ 4809.5937n -0.2 5199.2188n -0.2 5200.2187n 0.371429 5589.8438n 0.371429 5590.8438n -0.208571
+ 5980.4688n -0.208571 5981.4688n -0.191429 6371.0937n -0.191429 6372.0937n 0.208571
+ 6761.7188n 0.208571 6762.7187n 0.191429 7152.3438n 0.191429 7153.3437n -0.208571
+ 7542.9688n -0.208571 7543.9688n -0.191429 7933.5938n -0.191429 7934.5938n 0.208571
+ 8324.2188n 0.208571 8325.2188n 0.191429 8714.8438n 0.191429 8715.8438n -0.208571
+ 9105.4688n -0.208571 9106.4688n -0.191429 9496.0938n -0.191429 9497.0938n 0.208571
+ 9886.7188n 0.208571 9887.7188n 0.191429 10277.3438n 0.191429 10278.3438n -0.174286
+ 10667.9688n -0.174286 10668.9688n 0.174286 11058.5938n 0.174286 11059.5938n -0.179429
+ 11449.2188n -0.179429 11450.2188n 0.179429 11839.8438n 0.179429 11840.8438n -0.184571
+ 12230.4688n -0.184571 12231.4688n 0.184571 12621.0938n 0.184571 12622.0938n -0.188
+ 13011.7188n -0.188 13012.7188n 0.188 13402.3438n 0.188 13403.3438n -0.190571
+ 13792.9688n -0.190571 13793.9688n 0.190571 14183.5938n 0.190571 14184.5938n -0.193143
+ 14574.2188n -0.193143 14575.2188n 0.193143 14964.8438n 0.193143 14965.8438n -0.194857
+ 15355.4688n -0.194857 15356.4688n 0.194857 15746.0938n 0.194857 15747.0937n -0.196571
+ 16136.7188n -0.196571 16137.7188n 0.196571 16527.3438n 0.196571 16528.3438n -0.197429
+ 16917.9688n -0.197429 16918.9688n 0.197429 17308.5938n 0.197429 17309.5938n -0.198286
+ 17699.2188n -0.198286 17700.2188n 0.198286 18089.8438n 0.198286 18090.8438n -0.199143
+ 18480.4688n -0.199143 18481.4688n 0.199143 18871.0938n 0.199143 18872.0938n -0.2
+ 19261.7188n -0.2 19262.7188n 0.2 19652.3438n 0.2 19653.3438n -0.200857 20042.9688n -0.200857
+ 20043.9688n 0.200857 20433.5938n 0.200857 20434.5938n -0.201714 20824.2188n -0.201714
+ 20825.2188n 0.201714 21214.8438n 0.201714 21215.8438n -0.202571 21605.4688n -0.202571
+ 21606.4688n 0.202571 21996.0938n 0.202571 21997.0938n -0.203429 22386.7188n -0.203429
+ 22387.7188n 0.203429 22777.3438n 0.203429 22778.3438n -0.205143 23167.9688n -0.205143
+ 23168.9688n 0.205143 23558.5938n 0.205143 23559.5938n -0.206857 23949.2188n -0.206857
+ 23950.2188n 0.206857 24339.8438n 0.206857 24340.8438n -0.209429 24730.4688n -0.209429
+ 24731.4688n 0.209429 25121.0938n 0.209429 25122.0938n -0.212 25511.7188n -0.212
+ 25512.7188n 0.212 25902.3438n 0.212 25903.3438n -0.215429 26292.9688n -0.215429
+ 26293.9688n 0.215429 26683.5938n 0.215429 26684.5938n -0.220571 27074.2188n -0.220571
+ 27075.2188n 0.220571 27464.8438n 0.220571 27465.8438n -0.225714 27855.4688n -0.225714
+ 27856.4688n -0.174286 28246.0938n -0.174286 28247.0938n 0.225714 28636.7188n 0.225714
+ 28637.7188n -0.225714 29027.3438n -0.225714 29028.3438n 0.220571 29417.9688n 0.220571
+ 29418.9688n -0.220571 29808.5938n -0.220571 29809.5938n 0.215429 30199.2188n 0.215429
+ 30200.2188n -0.215429 30589.8437n -0.215429 30590.8438n 0.212 30980.4687n 0.212
+ 30981.4687n -0.212 31371.0938n -0.212 31372.0938n 0.209429 31761.7187n 0.209429
+ 31762.7188n -0.209429 32152.3437n -0.209429 32153.3437n 0.206857 32542.9687n 0.206857
+ 32543.9687n -0.206857 32933.5938n -0.206857 32934.5938n 0.205143 33324.2187n 0.205143
+ 33325.2188n -0.205143 33714.8438n -0.205143 33715.8438n 0.203429 34105.4688n 0.203429
+ 34106.4688n -0.203429 34496.0937n -0.203429 34497.0938n 0.202571 34886.7188n 0.202571
+ 34887.7188n -0.202571 35277.3438n -0.202571 35278.3438n 0.201714 35667.9687n 0.201714
+ 35668.9687n -0.201714 36058.5938n -0.201714 36059.5938n 0.200857 36449.2187n 0.200857
+ 36450.2188n -0.200857 36839.8437n -0.200857 36840.8437n 0.2 37230.4688n 0.2 37231.4688n -0.2
+ 37621.0937n -0.2 37622.0938n 0.199143 38011.7187n 0.199143 38012.7187n -0.199143
+ 38402.3438n -0.199143 38403.3438n 0.198286 38792.9687n 0.198286 38793.9688n -0.198286
+ 39183.5937n -0.198286 39184.5937n 0.197429 39574.2188n 0.197429 39575.2188n -0.197429
+ 39964.8437n -0.197429 39965.8438n 0.196571 40355.4688n 0.196571 40356.4688n -0.196571
+ 40746.0938n -0.196571 40747.0938n 0.194857 41136.7187n 0.194857 41137.7188n -0.194857
+ 41527.3438n -0.194857 41528.3438n 0.193143 41917.9688n 0.193143 41918.9688n -0.193143
+ 42308.5937n -0.193143 42309.5938n 0.190571 42699.2188n 0.190571 42700.2188n -0.190571
+ 43089.8438n -0.190571 43090.8438n 0.188 43480.4687n 0.188 43481.4688n -0.188
+ 43871.0938n -0.188 43872.0938n 0.184571 44261.7187n 0.184571 44262.7188n -0.184571
+ 44652.3437n -0.184571 44653.3437n 0.179429 45042.9688n 0.179429 45043.9688n -0.179429
+ 45433.5937n -0.179429 45434.5938n 0.174286 45824.2187n 0.174286 45825.2187n 0.175429
+ 46214.8438n 0.175429 46215.8438n -0.144571 46605.4687n -0.144571 46606.4688n 0.141143
+ 46996.0937n 0.141143 46997.0937n -0.143714 47386.7188n -0.143714 47387.7188n 0.142
+ 47777.3437n 0.142 47778.3438n -0.143714 48167.9688n -0.143714 48168.9688n 0.142
+ 48558.5938n 0.142 48559.5938n -0.143714 48949.2187n -0.143714 48950.2188n 0.142
+ 49339.8438n 0.142 49340.8438n -0.143714 49730.4688n -0.143714 49731.4688n 0.142
+ 50121.0937n 0.142 50122.0938n -0.144571 50511.7188n -0.144571 50512.7188n 0.141143
+ 50902.3438n 0.141143 50903.3438n -0.142857 51292.9687n -0.142857 51293.9688n 0.144571
+ 51683.5938n 0.144571 51684.5938n -0.141143 52074.2188n -0.141143 52075.2188n 0.143714
+ 52464.8437n 0.143714 52465.8437n -0.142 52855.4688n -0.142 52856.4688n 0.143714
+ 53246.0937n 0.143714 53247.0938n -0.142 53636.7187n -0.142 53637.7187n 0.143714
+ 54027.3438n 0.143714 54028.3438n -0.142 54417.9687n -0.142 54418.9688n 0.143714
+ 54808.5938n 0.143714 54809.5938n -0.142 55199.2188n -0.142 55200.2188n 0.144571
+ 55589.8437n 0.144571 55590.8438n -0.141143 55980.4688n -0.141143 55981.4688n 0.136
+ 56371.0938n 0.136 56372.0938n -0)
rv1pd v1ps v1p_d 1k
rv1nd v1ns v1n_d 1k
rv1pr v1ps v1p_r 1k
rv1nr v1ns v1n_r 1k
* the dac bit y, set 5 ns after p1 rises as the comparator's would be
vbit bits 0 pwl(
+ 0 0 1395.6250n 0 1396.6250n {vdd} 1786.2500n {vdd} 1787.2500n 0 2176.8750n 0 2177.8750n {vdd}
+ 2567.5000n {vdd} 2568.5000n 0 2958.1250n 0 2959.1250n {vdd} 3348.7500n {vdd} 3349.7500n 0
+ 3739.3750n 0 3740.3750n {vdd} 4130.0000n {vdd} 4131.0000n 0 4520.6250n 0 4521.6250n {vdd}
+ 4911.2500n {vdd} 4912.2500n 0 5301.8750n 0 5302.8750n {vdd} 5692.5000n {vdd} 5693.5000n 0
+ 6473.7500n 0 6474.7500n {vdd} 7255.0000n {vdd} 7256.0000n 0 8036.2500n 0 8037.2500n {vdd}
+ 8817.5000n {vdd} 8818.5000n 0 9598.7500n 0 9599.7500n {vdd} 10380.0000n {vdd} 10381.0000n 0
+ 10770.6250n 0 10771.6250n {vdd} 11161.2500n {vdd} 11162.2500n 0 11551.8750n 0
+ 11552.8750n {vdd} 11942.5000n {vdd} 11943.5000n 0 12333.1250n 0 12334.1250n {vdd}
+ 12723.7500n {vdd} 12724.7500n 0 13114.3750n 0 13115.3750n {vdd} 13505.0000n {vdd}
+ 13506.0000n 0 13895.6250n 0 13896.6250n {vdd} 14286.2500n {vdd} 14287.2500n 0 14676.8750n 0
+ 14677.8750n {vdd} 15067.5000n {vdd} 15068.5000n 0 15458.1250n 0 15459.1250n {vdd}
+ 15848.7500n {vdd} 15849.7500n 0 16239.3750n 0 16240.3750n {vdd} 16630.0000n {vdd}
+ 16631.0000n 0 17020.6250n 0 17021.6250n {vdd} 17411.2500n {vdd} 17412.2500n 0 17801.8750n 0
+ 17802.8750n {vdd} 18192.5000n {vdd} 18193.5000n 0 18583.1250n 0 18584.1250n {vdd}
+ 18973.7500n {vdd} 18974.7500n 0 19364.3750n 0 19365.3750n {vdd} 19755.0000n {vdd}
+ 19756.0000n 0 20145.6250n 0 20146.6250n {vdd} 20536.2500n {vdd} 20537.2500n 0 20926.8750n 0
+ 20927.8750n {vdd} 21317.5000n {vdd} 21318.5000n 0 21708.1250n 0 21709.1250n {vdd}
+ 22098.7500n {vdd} 22099.7500n 0 22489.3750n 0 22490.3750n {vdd} 22880.0000n {vdd}
+ 22881.0000n 0 23270.6250n 0 23271.6250n {vdd} 23661.2500n {vdd} 23662.2500n 0 24051.8750n 0
+ 24052.8750n {vdd} 24442.5000n {vdd} 24443.5000n 0 24833.1250n 0 24834.1250n {vdd}
+ 25223.7500n {vdd} 25224.7500n 0 25614.3750n 0 25615.3750n {vdd} 26005.0000n {vdd}
+ 26006.0000n 0 26395.6250n 0 26396.6250n {vdd} 26786.2500n {vdd} 26787.2500n 0 27176.8750n 0
+ 27177.8750n {vdd} 27567.5000n {vdd} 27568.5000n 0 28348.7500n 0 28349.7500n {vdd}
+ 28739.3750n {vdd} 28740.3750n 0 29130.0000n 0 29131.0000n {vdd} 29520.6250n {vdd}
+ 29521.6250n 0 29911.2500n 0 29912.2500n {vdd} 30301.8750n {vdd} 30302.8750n 0 30692.5000n 0
+ 30693.5000n {vdd} 31083.1250n {vdd} 31084.1250n 0 31473.7500n 0 31474.7500n {vdd}
+ 31864.3750n {vdd} 31865.3750n 0 32255.0000n 0 32256.0000n {vdd} 32645.6250n {vdd}
+ 32646.6250n 0 33036.2500n 0 33037.2500n {vdd} 33426.8750n {vdd} 33427.8750n 0 33817.5000n 0
+ 33818.5000n {vdd} 34208.1250n {vdd} 34209.1250n 0 34598.7500n 0 34599.7500n {vdd}
+ 34989.3750n {vdd} 34990.3750n 0 35380.0000n 0 35381.0000n {vdd} 35770.6250n {vdd}
+ 35771.6250n 0 36161.2500n 0 36162.2500n {vdd} 36551.8750n {vdd} 36552.8750n 0 36942.5000n 0
+ 36943.5000n {vdd} 37333.1250n {vdd} 37334.1250n 0 37723.7500n 0 37724.7500n {vdd}
+ 38114.3750n {vdd} 38115.3750n 0 38505.0000n 0 38506.0000n {vdd} 38895.6250n {vdd}
+ 38896.6250n 0 39286.2500n 0 39287.2500n {vdd} 39676.8750n {vdd} 39677.8750n 0 40067.5000n 0
+ 40068.5000n {vdd} 40458.1250n {vdd} 40459.1250n 0 40848.7500n 0 40849.7500n {vdd}
+ 41239.3750n {vdd} 41240.3750n 0 41630.0000n 0 41631.0000n {vdd} 42020.6250n {vdd}
+ 42021.6250n 0 42411.2500n 0 42412.2500n {vdd} 42801.8750n {vdd} 42802.8750n 0 43192.5000n 0
+ 43193.5000n {vdd} 43583.1250n {vdd} 43584.1250n 0 43973.7500n 0 43974.7500n {vdd}
+ 44364.3750n {vdd} 44365.3750n 0 44755.0000n 0 44756.0000n {vdd} 45145.6250n {vdd}
+ 45146.6250n 0 45536.2500n 0 45537.2500n {vdd} 45926.8750n {vdd} 45927.8750n 0 46317.5000n 0
+ 46318.5000n {vdd} 46708.1250n {vdd} 46709.1250n 0 47098.7500n 0 47099.7500n {vdd}
+ 47489.3750n {vdd} 47490.3750n 0 47880.0000n 0 47881.0000n {vdd} 48270.6250n {vdd}
+ 48271.6250n 0 48661.2500n 0 48662.2500n {vdd} 49051.8750n {vdd} 49052.8750n 0 49442.5000n 0
+ 49443.5000n {vdd} 49833.1250n {vdd} 49834.1250n 0 50223.7500n 0 50224.7500n {vdd}
+ 50614.3750n {vdd} 50615.3750n 0 51005.0000n 0 51006.0000n {vdd} 51395.6250n {vdd}
+ 51396.6250n 0 51786.2500n 0 51787.2500n {vdd} 52176.8750n {vdd} 52177.8750n 0 52567.5000n 0
+ 52568.5000n {vdd} 52958.1250n {vdd} 52959.1250n 0 53348.7500n 0 53349.7500n {vdd}
+ 53739.3750n {vdd} 53740.3750n 0 54130.0000n 0 54131.0000n {vdd} 54520.6250n {vdd}
+ 54521.6250n 0 54911.2500n 0 54912.2500n {vdd} 55301.8750n {vdd} 55302.8750n 0 55692.5000n 0
+ 55693.5000n {vdd} 56083.1250n {vdd} 56084.1250n 0)
vbitb bitbs 0 pwl(
+ 0 {vdd} 1395.6250n {vdd} 1396.6250n 0 1786.2500n 0 1787.2500n {vdd} 2176.8750n {vdd}
+ 2177.8750n 0 2567.5000n 0 2568.5000n {vdd} 2958.1250n {vdd} 2959.1250n 0 3348.7500n 0
+ 3349.7500n {vdd} 3739.3750n {vdd} 3740.3750n 0 4130.0000n 0 4131.0000n {vdd} 4520.6250n {vdd}
+ 4521.6250n 0 4911.2500n 0 4912.2500n {vdd} 5301.8750n {vdd} 5302.8750n 0 5692.5000n 0
+ 5693.5000n {vdd} 6473.7500n {vdd} 6474.7500n 0 7255.0000n 0 7256.0000n {vdd} 8036.2500n {vdd}
+ 8037.2500n 0 8817.5000n 0 8818.5000n {vdd} 9598.7500n {vdd} 9599.7500n 0 10380.0000n 0
+ 10381.0000n {vdd} 10770.6250n {vdd} 10771.6250n 0 11161.2500n 0 11162.2500n {vdd}
+ 11551.8750n {vdd} 11552.8750n 0 11942.5000n 0 11943.5000n {vdd} 12333.1250n {vdd}
+ 12334.1250n 0 12723.7500n 0 12724.7500n {vdd} 13114.3750n {vdd} 13115.3750n 0 13505.0000n 0
+ 13506.0000n {vdd} 13895.6250n {vdd} 13896.6250n 0 14286.2500n 0 14287.2500n {vdd}
+ 14676.8750n {vdd} 14677.8750n 0 15067.5000n 0 15068.5000n {vdd} 15458.1250n {vdd}
+ 15459.1250n 0 15848.7500n 0 15849.7500n {vdd} 16239.3750n {vdd} 16240.3750n 0 16630.0000n 0
+ 16631.0000n {vdd} 17020.6250n {vdd} 17021.6250n 0 17411.2500n 0 17412.2500n {vdd}
+ 17801.8750n {vdd} 17802.8750n 0 18192.5000n 0 18193.5000n {vdd} 18583.1250n {vdd}
+ 18584.1250n 0 18973.7500n 0 18974.7500n {vdd} 19364.3750n {vdd} 19365.3750n 0 19755.0000n 0
+ 19756.0000n {vdd} 20145.6250n {vdd} 20146.6250n 0 20536.2500n 0 20537.2500n {vdd}
+ 20926.8750n {vdd} 20927.8750n 0 21317.5000n 0 21318.5000n {vdd} 21708.1250n {vdd}
+ 21709.1250n 0 22098.7500n 0 22099.7500n {vdd} 22489.3750n {vdd} 22490.3750n 0 22880.0000n 0
+ 22881.0000n {vdd} 23270.6250n {vdd} 23271.6250n 0 23661.2500n 0 23662.2500n {vdd}
+ 24051.8750n {vdd} 24052.8750n 0 24442.5000n 0 24443.5000n {vdd} 24833.1250n {vdd}
+ 24834.1250n 0 25223.7500n 0 25224.7500n {vdd} 25614.3750n {vdd} 25615.3750n 0 26005.0000n 0
+ 26006.0000n {vdd} 26395.6250n {vdd} 26396.6250n 0 26786.2500n 0 26787.2500n {vdd}
+ 27176.8750n {vdd} 27177.8750n 0 27567.5000n 0 27568.5000n {vdd} 28348.7500n {vdd}
+ 28349.7500n 0 28739.3750n 0 28740.3750n {vdd} 29130.0000n {vdd} 29131.0000n 0 29520.6250n 0
+ 29521.6250n {vdd} 29911.2500n {vdd} 29912.2500n 0 30301.8750n 0 30302.8750n {vdd}
+ 30692.5000n {vdd} 30693.5000n 0 31083.1250n 0 31084.1250n {vdd} 31473.7500n {vdd}
+ 31474.7500n 0 31864.3750n 0 31865.3750n {vdd} 32255.0000n {vdd} 32256.0000n 0 32645.6250n 0
+ 32646.6250n {vdd} 33036.2500n {vdd} 33037.2500n 0 33426.8750n 0 33427.8750n {vdd}
+ 33817.5000n {vdd} 33818.5000n 0 34208.1250n 0 34209.1250n {vdd} 34598.7500n {vdd}
+ 34599.7500n 0 34989.3750n 0 34990.3750n {vdd} 35380.0000n {vdd} 35381.0000n 0 35770.6250n 0
+ 35771.6250n {vdd} 36161.2500n {vdd} 36162.2500n 0 36551.8750n 0 36552.8750n {vdd}
+ 36942.5000n {vdd} 36943.5000n 0 37333.1250n 0 37334.1250n {vdd} 37723.7500n {vdd}
+ 37724.7500n 0 38114.3750n 0 38115.3750n {vdd} 38505.0000n {vdd} 38506.0000n 0 38895.6250n 0
+ 38896.6250n {vdd} 39286.2500n {vdd} 39287.2500n 0 39676.8750n 0 39677.8750n {vdd}
+ 40067.5000n {vdd} 40068.5000n 0 40458.1250n 0 40459.1250n {vdd} 40848.7500n {vdd}
+ 40849.7500n 0 41239.3750n 0 41240.3750n {vdd} 41630.0000n {vdd} 41631.0000n 0 42020.6250n 0
+ 42021.6250n {vdd} 42411.2500n {vdd} 42412.2500n 0 42801.8750n 0 42802.8750n {vdd}
+ 43192.5000n {vdd} 43193.5000n 0 43583.1250n 0 43584.1250n {vdd} 43973.7500n {vdd}
+ 43974.7500n 0 44364.3750n 0 44365.3750n {vdd} 44755.0000n {vdd} 44756.0000n 0 45145.6250n 0
+ 45146.6250n {vdd} 45536.2500n {vdd} 45537.2500n 0 45926.8750n 0 45927.8750n {vdd}
+ 46317.5000n {vdd} 46318.5000n 0 46708.1250n 0 46709.1250n {vdd} 47098.7500n {vdd}
+ 47099.7500n 0 47489.3750n 0 47490.3750n {vdd} 47880.0000n {vdd} 47881.0000n 0 48270.6250n 0
+ 48271.6250n {vdd} 48661.2500n {vdd} 48662.2500n 0 49051.8750n 0 49052.8750n {vdd}
+ 49442.5000n {vdd} 49443.5000n 0 49833.1250n 0 49834.1250n {vdd} 50223.7500n {vdd}
+ 50224.7500n 0 50614.3750n 0 50615.3750n {vdd} 51005.0000n {vdd} 51006.0000n 0 51395.6250n 0
+ 51396.6250n {vdd} 51786.2500n {vdd} 51787.2500n 0 52176.8750n 0 52177.8750n {vdd}
+ 52567.5000n {vdd} 52568.5000n 0 52958.1250n 0 52959.1250n {vdd} 53348.7500n {vdd}
+ 53349.7500n 0 53739.3750n 0 53740.3750n {vdd} 54130.0000n {vdd} 54131.0000n 0 54520.6250n 0
+ 54521.6250n {vdd} 54911.2500n {vdd} 54912.2500n 0 55301.8750n 0 55302.8750n {vdd}
+ 55692.5000n {vdd} 55693.5000n 0 56083.1250n 0 56084.1250n {vdd})
rbit bits bit 200
rbitb bitbs bitb 200
cbit bit 0 40f
cbitb bitb 0 40f
* what each cycle tests, read back by the post script: -1 rst, 0 full scale or start, 1 +10 mV
* after -400 mV, 2 -10 mV after +400 mV, 3 after -400 mV, 4 after +400 mV, 5 up, 6 down
vkind kinds 0 pwl(
+ 0 -1 4027.3438n -1 4028.3437n 0 5980.4688n 0 5981.4688n 1 6371.0937n 1 6372.0937n 0
+ 6761.7188n 0 6762.7187n 2 7152.3438n 2 7153.3437n 0 7542.9688n 0 7543.9688n 1 7933.5938n 1
+ 7934.5938n 0 8324.2188n 0 8325.2188n 2 8714.8438n 2 8715.8438n 0 9105.4688n 0 9106.4688n 1
+ 9496.0938n 1 9497.0938n 0 9886.7188n 0 9887.7188n 2 10277.3438n 2 10278.3438n 0 10667.9688n 0
+ 10668.9688n 3 11058.5938n 3 11059.5938n 0 11449.2188n 0 11450.2188n 3 11839.8438n 3
+ 11840.8438n 0 12230.4688n 0 12231.4688n 3 12621.0938n 3 12622.0938n 0 13011.7188n 0
+ 13012.7188n 3 13402.3438n 3 13403.3438n 0 13792.9688n 0 13793.9688n 3 14183.5938n 3
+ 14184.5938n 0 14574.2188n 0 14575.2188n 3 14964.8438n 3 14965.8438n 0 15355.4688n 0
+ 15356.4688n 3 15746.0938n 3 15747.0937n 0 16136.7188n 0 16137.7188n 3 16527.3438n 3
+ 16528.3438n 0 16917.9688n 0 16918.9688n 3 17308.5938n 3 17309.5938n 0 17699.2188n 0
+ 17700.2188n 3 18089.8438n 3 18090.8438n 0 18480.4688n 0 18481.4688n 3 18871.0938n 3
+ 18872.0938n 0 19261.7188n 0 19262.7188n 3 19652.3438n 3 19653.3438n 0 20042.9688n 0
+ 20043.9688n 3 20433.5938n 3 20434.5938n 0 20824.2188n 0 20825.2188n 3 21214.8438n 3
+ 21215.8438n 0 21605.4688n 0 21606.4688n 3 21996.0938n 3 21997.0938n 0 22386.7188n 0
+ 22387.7188n 3 22777.3438n 3 22778.3438n 0 23167.9688n 0 23168.9688n 3 23558.5938n 3
+ 23559.5938n 0 23949.2188n 0 23950.2188n 3 24339.8438n 3 24340.8438n 0 24730.4688n 0
+ 24731.4688n 3 25121.0938n 3 25122.0938n 0 25511.7188n 0 25512.7188n 3 25902.3438n 3
+ 25903.3438n 0 26292.9688n 0 26293.9688n 3 26683.5938n 3 26684.5938n 0 27074.2188n 0
+ 27075.2188n 3 27464.8438n 3 27465.8438n 0 27855.4688n 0 27856.4688n 3 28246.0938n 3
+ 28247.0938n 0 28636.7188n 0 28637.7188n 4 29027.3438n 4 29028.3438n 0 29417.9688n 0
+ 29418.9688n 4 29808.5938n 4 29809.5938n 0 30199.2188n 0 30200.2188n 4 30589.8437n 4
+ 30590.8438n 0 30980.4687n 0 30981.4687n 4 31371.0938n 4 31372.0938n 0 31761.7187n 0
+ 31762.7188n 4 32152.3437n 4 32153.3437n 0 32542.9687n 0 32543.9687n 4 32933.5938n 4
+ 32934.5938n 0 33324.2187n 0 33325.2188n 4 33714.8438n 4 33715.8438n 0 34105.4688n 0
+ 34106.4688n 4 34496.0937n 4 34497.0938n 0 34886.7188n 0 34887.7188n 4 35277.3438n 4
+ 35278.3438n 0 35667.9687n 0 35668.9687n 4 36058.5938n 4 36059.5938n 0 36449.2187n 0
+ 36450.2188n 4 36839.8437n 4 36840.8437n 0 37230.4688n 0 37231.4688n 4 37621.0937n 4
+ 37622.0938n 0 38011.7187n 0 38012.7187n 4 38402.3438n 4 38403.3438n 0 38792.9687n 0
+ 38793.9688n 4 39183.5937n 4 39184.5937n 0 39574.2188n 0 39575.2188n 4 39964.8437n 4
+ 39965.8438n 0 40355.4688n 0 40356.4688n 4 40746.0938n 4 40747.0938n 0 41136.7187n 0
+ 41137.7188n 4 41527.3438n 4 41528.3438n 0 41917.9688n 0 41918.9688n 4 42308.5937n 4
+ 42309.5938n 0 42699.2188n 0 42700.2188n 4 43089.8438n 4 43090.8438n 0 43480.4687n 0
+ 43481.4688n 4 43871.0938n 4 43872.0938n 0 44261.7187n 0 44262.7188n 4 44652.3437n 4
+ 44653.3437n 0 45042.9688n 0 45043.9688n 4 45433.5937n 4 45434.5938n 0 45824.2187n 0
+ 45825.2187n 4 46214.8438n 4 46215.8438n 5 51292.9687n 5 51293.9688n 6 56371.0938n 6
+ 56372.0938n 0)
rkind kinds 0 1meg

* phases, on the d slice's supply; its bit buffers take the decision
xph phi1 phi2 q qb p1 p1d p2 p2d dbit dbitb vddd 0 phases
cdbit dbit 0 0.1p
cdbitb dbitb 0 0.1p

* d slice
xbd ib1d ib2d ibdd ibcd vddd 0 bias
xl1d ib1d ib1d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl4d ibcd ibcd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xi2d v1p_d v1n_d vrefp_d vrefn_d vcm_d v2p_d v2n_d bit bitb lg_d rtn_d rst ib2d p1 p1d p2 p2d vddd 0 int2
xcd v2p_d v2n_d p1 q qb vddd 0 comparator
xwd v2p_d v2n_d vrefp_d vrefn_d vcm_d lg_d near_d ibdd vddd 0 window
xgd near_d p1 p2 aen rst lg_d lgb_d rtn_d rtnb_d gs_d vddd 0 gainctl
cw3d v2p_d 0 30f
cw4d v2n_d 0 30f
cw7d near_d 0 10f
cw8d lg_d 0 20f
cw9d rtn_d 0 20f
cgsd gs_d 0 2f

* r slice, the comparator's clock at vss
xbr ib1r ib2r ibdr ibcr vddr 0 bias
xl1r ib1r ib1r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl4r ibcr ibcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xi2r v1p_r v1n_r vrefp_r vrefn_r vcm_r v2p_r v2n_r bit bitb lg_r rtn_r rst ib2r p1 p1d p2 p2d vddr 0 int2
xcr v2p_r v2n_r 0 qr qbr vddr 0 comparator
xwr v2p_r v2n_r vrefp_r vrefn_r vcm_r lg_r near_r ibdr vddr 0 window
cw3r v2p_r 0 30f
cw4r v2n_r 0 30f
cw7r near_r 0 10f
cw8r lg_r 0 20f
cw9r rtn_r 0 20f
* lg, rtn held low from the bench: a second gainctl here cost 25 newton iterations a point
vlo los 0 0
rlgr los lg_r 200
rrtnr los rtn_r 200
cqr qr 0 2f
cqbr qbr 0 2f

.save v(p1) v(phi2) v(dbit) v(vddd) v(kinds) v(v2p_d) v(v2n_d) v(v2p_r) v(v2n_r) v(xcd.om) v(xcd.op)
.options klu
.control
* the same run twice: the modulator decks' tolerances, then the comparator bench's
set wr_singlescale
set wr_vecnames
option method=trap xmu=0.4 reltol=1e-3 vntol=1e-6 abstol=1e-8 chgtol=1e-14 trtol=40
tran 20n 56.8u
rusage all
let tend = time[length(time) - 1]
if tend < 56.7e-6
  echo "error: the trap run stopped at" $&tend "s"
  quit 1
end
let p1 = v(p1)
let phi2 = v(phi2)
let dbit = v(dbit)
let vddp = v(vddd)
let kind = v(kinds)
let v2d = v(v2p_d) - v(v2n_d)
let v2r = v(v2p_r) - v(v2n_r)
let lat = v(xcd.om) - v(xcd.op)
wrdata comp_kick_trap.dat p1 phi2 dbit vddp kind v2d v2r lat
destroy all
option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-12 chgtol=1e-14 trtol=7
tran 20n 56.8u
rusage all
let tend = time[length(time) - 1]
if tend < 56.7e-6
  echo "error: the gear run stopped at" $&tend "s"
  quit 1
end
let p1 = v(p1)
let phi2 = v(phi2)
let dbit = v(dbit)
let vddp = v(vddd)
let kind = v(kinds)
let v2d = v(v2p_d) - v(v2n_d)
let v2r = v(v2p_r) - v(v2n_r)
let lat = v(xcd.om) - v(xcd.op)
wrdata comp_kick_gear.dat p1 phi2 dbit vddp kind v2d v2r lat
.endc
.end
