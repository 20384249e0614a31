.subckt clock_wire a b vss

* M7 LADDER, 25 SECTIONS OF 8 UM
* 12.5311 ohm and 0.14703 fF per um, half a section of C at each end
C0 a vss {0.58812f*cfactor*wirefactor}
R1 a n1 {100.2488*rfactor}
C1 n1 vss {1.17624f*cfactor*wirefactor}
R2 n1 n2 {100.2488*rfactor}
C2 n2 vss {1.17624f*cfactor*wirefactor}
R3 n2 n3 {100.2488*rfactor}
C3 n3 vss {1.17624f*cfactor*wirefactor}
R4 n3 n4 {100.2488*rfactor}
C4 n4 vss {1.17624f*cfactor*wirefactor}
R5 n4 n5 {100.2488*rfactor}
C5 n5 vss {1.17624f*cfactor*wirefactor}
R6 n5 n6 {100.2488*rfactor}
C6 n6 vss {1.17624f*cfactor*wirefactor}
R7 n6 n7 {100.2488*rfactor}
C7 n7 vss {1.17624f*cfactor*wirefactor}
R8 n7 n8 {100.2488*rfactor}
C8 n8 vss {1.17624f*cfactor*wirefactor}
R9 n8 n9 {100.2488*rfactor}
C9 n9 vss {1.17624f*cfactor*wirefactor}
R10 n9 n10 {100.2488*rfactor}
C10 n10 vss {1.17624f*cfactor*wirefactor}
R11 n10 n11 {100.2488*rfactor}
C11 n11 vss {1.17624f*cfactor*wirefactor}
R12 n11 n12 {100.2488*rfactor}
C12 n12 vss {1.17624f*cfactor*wirefactor}
R13 n12 n13 {100.2488*rfactor}
C13 n13 vss {1.17624f*cfactor*wirefactor}
R14 n13 n14 {100.2488*rfactor}
C14 n14 vss {1.17624f*cfactor*wirefactor}
R15 n14 n15 {100.2488*rfactor}
C15 n15 vss {1.17624f*cfactor*wirefactor}
R16 n15 n16 {100.2488*rfactor}
C16 n16 vss {1.17624f*cfactor*wirefactor}
R17 n16 n17 {100.2488*rfactor}
C17 n17 vss {1.17624f*cfactor*wirefactor}
R18 n17 n18 {100.2488*rfactor}
C18 n18 vss {1.17624f*cfactor*wirefactor}
R19 n18 n19 {100.2488*rfactor}
C19 n19 vss {1.17624f*cfactor*wirefactor}
R20 n19 n20 {100.2488*rfactor}
C20 n20 vss {1.17624f*cfactor*wirefactor}
R21 n20 n21 {100.2488*rfactor}
C21 n21 vss {1.17624f*cfactor*wirefactor}
R22 n21 n22 {100.2488*rfactor}
C22 n22 vss {1.17624f*cfactor*wirefactor}
R23 n22 n23 {100.2488*rfactor}
C23 n23 vss {1.17624f*cfactor*wirefactor}
R24 n23 n24 {100.2488*rfactor}
C24 n24 vss {1.17624f*cfactor*wirefactor}
R25 n24 b {100.2488*rfactor}
C25 b vss {0.58812f*cfactor*wirefactor}
.ends clock_wire
