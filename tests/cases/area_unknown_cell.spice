* area estimate test: an instance of a cell that the file does not define
.subckt area_unknown_cell A B VSS
xq A B VSS missing_block
.ends area_unknown_cell
