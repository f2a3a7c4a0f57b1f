* the whole macro: core cells, the frame logic on kit cells, and the top level
.include core_cells.inc
.include ../build/logic/frame_logic.spice
.include ../spice/frame_timer.spice
