* fixture.inc: the surroundings of the whole IP in every whole-IP bench (architecture, Bench sources).
* The including deck sets .param tclk0 (first clock rise, a quarter clock period), and drives in_src, rst_src, sen_src,
* sdi_src and start_src. Supply from {vdd}; iref 200 nA into the pin; clk through a kit buffer;
* the input through a 10 kohm kit resistor, its source referenced to the IP's vag pin by the deck;
* out loaded by the next stage's sampler (kit-transistor TG and 1 pF cap_cmim, closed in clk low);
* the iref and in pins have 1 pF of pin and pad capacitance each.
vdd vdd 0 {vdd}
iref vdd iref_pin dc 200n
riref vdd iref_pin 1g ; the bench current source's output resistance (a real source, not an ideal one)
* The clock: a 128 kHz sine from 0 to vdd (low at t = 0, rising through vdd/2 at a quarter period,
* which the including deck makes tclk0) squared by two kit buffers on a bench supply of their own
* (their crowbar current on the sine's slope is not the IP's). A pulse source's breakpoints stopped
* the whole IP with 'timestep too small' at some clock edges (notes/whole-ip-clock-breakpoints.md).
vddb vddb 0 {vdd}
vclk clk_src 0 sin({vdd/2} {vdd/2} 128k 0 0 -90)
xclkb1 clk_sq clk_src vddb 0 sg13g2_buf_1
xclkbuf clk clk_sq vddb 0 sg13g2_buf_1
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
