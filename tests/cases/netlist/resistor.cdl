* A plain resistor has no kit model, so the reader must refuse it.

.SUBCKT rdiv A Y VGND VNB
*.PININFO A:I Y:O VGND:I VNB:I
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
R1 A Y 10k
.ENDS rdiv
