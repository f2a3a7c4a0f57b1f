* leaf cells of the oscillator core, as netlisted from their schematics
.include ../build/xschem/ft_bias.spice
.include ../build/xschem/ft_vref_div.spice
.include ../build/xschem/ft_vaf_amp.spice
.include ../build/xschem/ft_comparator.spice
.include ../build/xschem/ft_halfcell.spice
.include ../build/xschem/ft_osc_switch.spice
.include ../spice/ft_osc_core.spice
