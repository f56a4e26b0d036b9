* wurtap master line: four segments on one code bus

* Segment 1 takes the line enable, segments 2 to 4 are tied on. Each segment drives the input
* stage of the next, and segment 4 drives the same input stage as a dummy in the top level.
.subckt master_line in enable out sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4
+ blend5 blend6 blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15 vdd vss
X1 in enable s1 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0 sel_b1
+ sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5 blend6
+ blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15 vdd vss segment
X2 s1 vdd s2 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0 sel_b1 sel_b2
+ sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7
+ blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15 vdd vss segment
X3 s2 vdd s3 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0 sel_b1 sel_b2
+ sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7
+ blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15 vdd vss segment
X4 s3 vdd out sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0 sel_b1 sel_b2
+ sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7
+ blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15 vdd vss segment
.ends master_line
