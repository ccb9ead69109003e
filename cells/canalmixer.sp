* canalmixer top level

.include mixer_core.sp
.include lo_balun.sp
.include if_buffer.sp
.include bias.sp

* lp_start names the mode that the bench drives on the lp pin (1 for lp). It sets nothing in the
* circuit: it only picks the levels from which the dc solution starts (see canalmixer_open)
.subckt canalmixer rf lo ifout lp vcc gnd params: lp_start=0
xchip rf lo ifout lp vcc gnd vb_cb vb_cb ref ref vbuf vbuf canalmixer_open lp_start={lp_start}
.ends canalmixer

* the bias and buffer reference loops come out as port pairs so that a testbench can open them
.subckt canalmixer_open rf lo ifout lp vcc gnd vb_cb vb_fb ref_o ref_i vbuf vbuf_fb params: lp_start=0
xcore rf lop lon outp outn vb_cb vlo vtail vcas hl_n vcc gnd mixer_core
xbalun lo lop lon vbal vcc gnd lo_balun
xbuffer outp outn ifout vbuf vbuf_fb hl_n vcc gnd if_buffer
xbias lp vb_cb vb_fb ref_o ref_i vlo vcas vtail vbal vbuf hl_n vcc gnd bias

xroutes rf lo lop lon outp outn vb_cb vlo vtail vcas vbal vbuf hl_n lp ifout gnd routes
xwbias lp vb_cb vlo vcas hl_n gnd wires_bias

* dc start. the bias cell's mode decode, start-up and rf-current sense are chains of cmos inverters,
* and from newton's first guess they settle in no consistent state: slow_cold at 3.6 v found no dc
* solution at all, gmin and source stepping included. each logic node starts at its level in the mode
* of lp_start, with the start-up done; the solver then releases them, so the operating point is still
* the circuit's own. with these levels an op of the whole circuit solved (after dynamic gmin stepping)
* at tt at 3.3 and 3.6 v, slow_cold and slow_hot at 3.0 and 3.6 v and fast_hot at 3.6 v, in both modes,
* and, where a run without them had solved, with its supply current to 1e-8 relative
.nodeset v(xbias.hl)={vdd*(1-lp_start)} v(xbias.lp_buf)={vdd*lp_start} v(xbias.stopped)=0 v(xbias.running)={vdd}
.nodeset v(xbias.sensed)={vdd*(1-lp_start)} v(xbias.rf_low)={vdd*lp_start} v(xbias.rf_up)={vdd*(1-lp_start)}
.nodeset v(hl_n)={vdd*lp_start} v(xbias.rc_on)={vdd*(1-lp_start)} v(xbias.rc_off)={vdd*lp_start}
.ends canalmixer_open

* routes between the blocks
* every block's own wiring comes from its extraction. these routes stay as estimates, sized from the
* floor plan, until the top level is drawn
.subckt routes rf lo lop lon outp outn vb_cb vlo vtail vcas vbal vbuf hl_n lp ifout gnd
cwrf rf gnd 8f $ pad to the dc block
cwlo lo gnd 8f $ pad to the balun
cwlop lop gnd 10f $ balun to the quad bases
cwlon lon gnd 10f
cwoutp outp gnd 15f $ loads to the buffer inputs
cwoutn outn gnd 15f
cwif ifout gnd 15f $ buffer to the if pad
cwvb vb_cb gnd 10f
cwvlo vlo gnd 5f
cwcas vcas gnd 5f
cwtail vtail gnd 20f $ long runs from the bias cell
cwbal vbal gnd 20f
cwbuf vbuf gnd 20f
cwhl hl_n gnd 20f $ to the core and the buffer
cwlp lp gnd 5f
.ends routes

* the bias cell's own wiring, until its extraction runs in the whole circuit
.subckt wires_bias lp vb_cb vlo vcas hl_n gnd
cwlp lp gnd 5f
cwvb vb_cb gnd 5f
cwvlo vlo gnd 5f
cwcas vcas gnd 5f
cwhl hl_n gnd 5f
.ends wires_bias
