* every MOS gate net of the four cells, written by
* python3 scripts/gempix_meas.py gate_list benches/gempix_env.spice blocks/gempix_pixel.spice blocks/gempix_disc.spice blocks/gempix_csa.spice blocks/gempix_bias.spice blocks/gempix_disc_core.spice blocks/gempix_disc_ctl.spice
set gates = ( in ready vbl xpix.az xpix.azi xpix.bias_en xpix.chk xpix.csa_out xpix.rst xpix.thr xpix.vbk xpix.vbn xpix.vbp xpix.vcn xpix.vcp xpix.xbias.bp xpix.xbias.bst xpix.xbias.bstb xpix.xbias.enb xpix.xbias.gb xpix.xbias.tm xpix.xbias.tmb xpix.xcsa.enb xpix.xcsa.km xpix.xdisc.azib xpix.xdisc.azid xpix.xdisc.azs xpix.xdisc.azsb xpix.xdisc.be xpix.xdisc.beb xpix.xdisc.hy xpix.xdisc.ref xpix.xdisc.vbpd xpix.xdisc.vbz xpix.xdisc.xcore.a xpix.xdisc.xcore.b xpix.xdisc.xcore.g xpix.xdisc.xcore.p xpix.xdisc.xcore.x xpix.xdisc.xctl.armb xpix.xdisc.xctl.chkb xpix.xdisc.xctl.chkd xpix.xdisc.xctl.d xpix.xdisc.xctl.dcb xpix.xdisc.xctl.e xpix.xdisc.xctl.f xpix.xdisc.xctl.fn xpix.xdisc.xctl.fr xpix.xdisc.xctl.frb xpix.xdisc.xctl.fs xpix.xdisc.xctl.fsb xpix.xdisc.xctl.ge xpix.xdisc.xctl.geb xpix.xdisc.xctl.ha xpix.xdisc.xctl.hb xpix.xdisc.xctl.hbb xpix.xdisc.xctl.hit xpix.xdisc.xctl.hitb xpix.xdisc.xctl.hset xpix.xdisc.xctl.rdyb xpix.xdisc.xctl.rn xpix.xdisc.xctl.sn xpix.xdisc.xctl.ss xpix.xdisc.xctl.ssb xpix.xdisc.xctl.thrb xpix.xdisc.xctl.thrd xpix.xdisc.xctl.vbw xpix.xdisc.xctl.w xpix.xdisc.xctl.w1 xpix.xdisc.xctl.w3 xpix.xdisc.xctl.wab xpix.xdisc.xctl.watchb xpix.xdisc.xctl.wen xpix.xdisc.y )
