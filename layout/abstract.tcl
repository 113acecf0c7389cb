# run by make layout from build/layout/CELL after the cell's own script
# writes CELL.lef: the size, each port as a pin on its metal, and the rest as obstruction
set cell $env(CELL)
load $cell
select top cell
lef write $cell -hide
quit -noprompt
