.subckt coil lp lm ct vss
* coupled halves
l1 lp n1 0.6667n $ k 0.5: 2 nH between lp and lm
l2 ct n2 0.6667n $ as l1
k12 l1 l2 0.5 $ symmetric octagon, centre-tapped
r1 n1 ct 1.61 $ q 10 at 3 GHz with the substrate path
r2 n2 lm 1.61 $ as r1
* oxide to substrate
c1 lp s1 75f $ 75 fF: top metals over substrate
c2 lm s2 75f $ as c1
r3 s1 vss 500 $ 500 ohm substrate spreading
r4 s2 vss 500 $ as r3
.ends coil
