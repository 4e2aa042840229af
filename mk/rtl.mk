build/rtl/mbak_cal.vvp: rtl/mbak_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<
