load {@LAYOUT@}
flatten @FLAT@
load @FLAT@
select top cell

extract no resistance
extract do capacitance
extract do coupling
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice -o {@OUTPUT@}
quit -noprompt
