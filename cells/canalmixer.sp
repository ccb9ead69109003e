* canalmixer top level

.include mixer_core.sp
.include lo_balun.sp
.include if_buffer.sp
.include bias.sp

.subckt canalmixer rf lo ifout lp vcc gnd
xchip rf lo ifout lp vcc gnd vb_cb vb_cb ref ref vbuf vbuf canalmixer_open
.ends canalmixer

* the bias and buffer reference loops come out as port pairs so that a testbench can open them
.subckt canalmixer_open rf lo ifout lp vcc gnd vb_cb vb_fb ref_o ref_i vbuf vbuf_fb
xcore rf lop lon outp outn vb_cb vlo vtail vcas hl_n vcc gnd mixer_core
xbalun lo lop lon vbal vcc gnd lo_balun
xbuffer outp outn ifout vbuf vbuf_fb hl_n vcc gnd if_buffer
xbias lp vb_cb vb_fb ref_o ref_i vlo vcas vtail vbal vbuf hl_n vcc gnd bias

xroutes rf lo lop lon outp outn vb_cb vlo vtail vcas vbal vbuf hl_n lp ifout gnd routes
xwbias lp vb_cb vlo vcas hl_n gnd wires_bias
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
