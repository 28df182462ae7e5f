magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 230 138 438
<< pwell >>
rect 14 -10 300 110
<< scnmos >>
rect 100 0 130 100
rect 200 0 230 100
<< scpmoshvt >>
rect 0 300 100 330
<< ndiff >>
rect 40 0 100 50
rect 70 50 100 100
rect 130 0 200 100
rect 230 0 240 100
rect 240 67 274 100
rect 240 0 274 33
rect 274 0 282 100
<< pdiff >>
rect 0 250 100 300
rect 0 330 100 400
<< ndiffc >>
rect 240 33 274 67
<< poly >>
rect 100 100 130 126
rect 200 100 230 126
rect 100 -26 130 0
rect 200 -26 230 0
rect -26 300 0 330
rect 100 300 126 330
<< labels >>
rlabel ndiffc s 240 33 274 67 0 D
<< properties >>
string FIXED_BBOX 0 -26 282 438
<< end >>
