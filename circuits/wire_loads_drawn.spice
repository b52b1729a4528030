* wire_loads for configurations that simulate the drawn core and replica, whose extraction carries their wiring
.subckt wire_loads g s1 x y t vrep vthr vss
.ends wire_loads
