* ciera_array: four LC cores on the coupling ring
.subckt ciera_array P0 P1 P2 P3 N0 N1 N2 N3 TAIL0 TAIL1 TAIL2 TAIL3 CEN0 CEN1 CEN2 CEN3
+ B02 B01 B00 B12 B11 B10 B22 B21 B20 B32 B31 B30 G01 G12 G23 G30 VTUNE VG SLEEP VDD VSS

* cores
XCORE0 P0 N0 TAIL0 B02 B01 B00 VTUNE VG CEN0 SLEEP VDD VSS ciera_core
XCORE1 P1 N1 TAIL1 B12 B11 B10 VTUNE VG CEN1 SLEEP VDD VSS ciera_core
XCORE2 P2 N2 TAIL2 B22 B21 B20 VTUNE VG CEN2 SLEEP VDD VSS ciera_core
XCORE3 P3 N3 TAIL3 B32 B31 B30 VTUNE VG CEN3 SLEEP VDD VSS ciera_core

* coupling ring
XRING P0 P1 P2 P3 N0 N1 N2 N3 G01 G12 G23 G30 VSS ciera_ring

.ends ciera_array
