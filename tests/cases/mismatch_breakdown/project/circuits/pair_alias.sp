pair_cell.sp