* Quantizer and DAC held states, a first guess for the operating point
* Every DAC plate starts at the reference that its code selects, and every set-reset latch of the
* quantizers in a fixed state, which it could hold either way while the strobe is low. With one
* device to each reference, Newton's first steps found no operating point at tt and ff, -40 C
* (loop bench) and at ff, 85 C (noise bench) without them, and the transient fallback left the
* loops without gain. The decks name their instances as lemcas_modulator does.
.nodeset v(xint2.dacp)={vdd/2+0.2} v(xint2.dacn)={vdd/2-0.2}
+ v(xint3.ydacp)={vdd/2+0.2} v(xint3.ydacn)={vdd/2-0.2}
+ v(xint3.dacp0)={vdd/2+0.2} v(xint3.dacn0)={vdd/2-0.2}
+ v(xint3.dacp1)={vdd/2+0.2} v(xint3.dacn1)={vdd/2-0.2}
+ v(xint3.dacp2)={vdd/2+0.2} v(xint3.dacn2)={vdd/2-0.2}
+ v(xint3.dacp3)={vdd/2+0.2} v(xint3.dacn3)={vdd/2-0.2}
+ v(xint3.dacp4)={vdd/2-0.2} v(xint3.dacn4)={vdd/2+0.2}
+ v(xint3.dacp5)={vdd/2-0.2} v(xint3.dacn5)={vdd/2+0.2}
+ v(xint3.dacp6)={vdd/2-0.2} v(xint3.dacn6)={vdd/2+0.2}
+ v(xquant.q_latch)=0 v(xquant.qb_latch)={vdd}
+ v(xflash.xcmp0.q_latch)={vdd} v(xflash.xcmp0.qb_latch)=0
+ v(xflash.xcmp1.q_latch)={vdd} v(xflash.xcmp1.qb_latch)=0
+ v(xflash.xcmp2.q_latch)={vdd} v(xflash.xcmp2.qb_latch)=0
+ v(xflash.xcmp3.q_latch)={vdd} v(xflash.xcmp3.qb_latch)=0
+ v(xflash.xcmp4.q_latch)=0 v(xflash.xcmp4.qb_latch)={vdd}
+ v(xflash.xcmp5.q_latch)=0 v(xflash.xcmp5.qb_latch)={vdd}
+ v(xflash.xcmp6.q_latch)=0 v(xflash.xcmp6.qb_latch)={vdd}
