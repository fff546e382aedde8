* Lumped series L-R tank inductor, Q of 10 at 2.40 GHz
.subckt tank_inductor a b
l1 a mid 5n  $ 880 fF per side resonates at 2.40 GHz
r1 mid b 7.54  $ Q of 10 at 2.40 GHz
.ends tank_inductor
