two instances test deck
.include stress_cells.spice
xa rail mid 0 lowa pair
xb rail mid 0 lowb pair
.control
tran 1n 10n
.endc
.end
