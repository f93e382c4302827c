# flat extraction with parallel devices merged, for simulation; run in the output folder with CELL and ROOT set
set cell $env(CELL)
gds read $env(ROOT)/build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.raw.spice
quit -noprompt
