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

xwcore rf lop lon outp outn vb_cb vlo vtail vcas hl_n gnd routes_mixer_core
xwbalun lo lop lon vbal gnd wires_lo_balun
xwbuffer ifout vbuf hl_n gnd wires_if_buffer
xwbias lp vb_cb vlo vcas vtail vbal vbuf hl_n gnd wires_bias
.ends canalmixer_open

* estimated wire loads, one subcircuit a block, dropped once the block is drawn

* routes from the other blocks to the core's ports. the core's own wiring comes from its
* extraction, but these stay until the top level is drawn
.subckt routes_mixer_core rf lop lon outp outn vb_cb vlo vtail vcas hl_n gnd
cwrf rf gnd 8f $ pad to the dc block
cwlop lop gnd 10f $ balun to the quad bases
cwlon lon gnd 10f
cwoutp outp gnd 15f $ loads to the buffer inputs
cwoutn outn gnd 15f
cwvb vb_cb gnd 10f
cwvlo vlo gnd 5f
cwtail vtail gnd 5f
cwcas vcas gnd 5f
cwhl hl_n gnd 10f
.ends routes_mixer_core

.subckt wires_lo_balun lo lop lon vbal gnd
cwlo lo gnd 8f
cwlop lop gnd 5f
cwlon lon gnd 5f
cwbal vbal gnd 5f
.ends wires_lo_balun

.subckt wires_if_buffer ifout vbuf hl_n gnd
cwif ifout gnd 15f
cwbuf vbuf gnd 5f
cwhl hl_n gnd 10f $ from the bias cell
.ends wires_if_buffer

.subckt wires_bias lp vb_cb vlo vcas vtail vbal vbuf hl_n gnd
cwlp lp gnd 5f
cwvb vb_cb gnd 5f
cwvlo vlo gnd 5f
cwcas vcas gnd 5f
cwtail vtail gnd 20f $ long runs to the other blocks
cwbal vbal gnd 20f
cwbuf vbuf gnd 20f
cwhl hl_n gnd 5f
.ends wires_bias
