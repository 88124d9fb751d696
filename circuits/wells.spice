* n-well junctions on signal nets
* Placeholder sizes (follower wells 98.9 um2 as measured on the first drawn core, copy wells
* estimated) until layout/core.tcl writes this file from the drawing.
.subckt wells VSS IN1 IN2 IN3 IN4 IN5 IN6 C1 C2 C3 C4 C5 C6
xin1 IN1 VSS ddnwpsub ab=98.9p pb=40u
xin2 IN2 VSS ddnwpsub ab=98.9p pb=40u
xin3 IN3 VSS ddnwpsub ab=98.9p pb=40u
xin4 IN4 VSS ddnwpsub ab=98.9p pb=40u
xin5 IN5 VSS ddnwpsub ab=98.9p pb=40u
xin6 IN6 VSS ddnwpsub ab=98.9p pb=40u
xc1 C1 VSS ddnwpsub ab=60p pb=40u
xc2 C2 VSS ddnwpsub ab=60p pb=40u
xc3 C3 VSS ddnwpsub ab=60p pb=40u
xc4 C4 VSS ddnwpsub ab=60p pb=40u
xc5 C5 VSS ddnwpsub ab=150p pb=80u
xc6 C6 VSS ddnwpsub ab=150p pb=80u
.ends wells
