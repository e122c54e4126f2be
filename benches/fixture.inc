* fixture: the surroundings of the IP in every whole-IP bench
vdd vdd 0 {vdd}
iref vdd iref_pin dc 200n
* the clock: every edge written out (first rise at 4 us: tclk0 must be 4u; notes/whole-ip-clock-breakpoints.md)
.include clock.inc
xclkbuf clk clk_src vdd 0 sg13g2_buf_1
xrstbuf rst_n rst_src vdd 0 sg13g2_buf_1
xsenbuf sen sen_src vdd 0 sg13g2_buf_1
xsdibuf sdi sdi_src vdd 0 sg13g2_buf_1
xstabuf start start_src vdd 0 sg13g2_buf_1
xrin in_pin in_src 0 rppd w=0.5u l=19u b=0
xcinp in_pin 0 cap_cmim w=25.8u l=25.8u ; the input pin and pad capacitance (1 pF): without it the pin, open in test mode, is a node of the resistor alone (notes/whole-ip-input-pin-stiff.md)
xdut vdd 0 iref_pin clk in_pin out vag rst_n sdi sen sdo start done pass fumefilter
xldi clkb clk vdd 0 sg13g2_inv_1
xldt out load clkb clk vdd 0 tgate
xldc load 0 cap_cmim w=25.77u l=25.77u
xcir iref_pin 0 cap_cmim w=25.8u l=25.8u ; the pin and pad capacitance that the bench's current source sees (1 pF)
