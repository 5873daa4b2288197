* row decoder as the benches stand for it: one input buffer on wl_en, then an and2 a row
.subckt row_decoder wl_en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xwl_en_buf wl_en_buf wl_en vdd vss sg13g2_buf_2

* wl_en_buf on the fast input, next to the output, because it arrives last
xand0 wl0 wl_en_buf row0 vdd vss sg13g2_and2_1
xand1 wl1 wl_en_buf row1 vdd vss sg13g2_and2_1
xand2 wl2 wl_en_buf row2 vdd vss sg13g2_and2_1
xand3 wl3 wl_en_buf row3 vdd vss sg13g2_and2_1
xand4 wl4 wl_en_buf row4 vdd vss sg13g2_and2_1
xand5 wl5 wl_en_buf row5 vdd vss sg13g2_and2_1
xand6 wl6 wl_en_buf row6 vdd vss sg13g2_and2_1
xand7 wl7 wl_en_buf row7 vdd vss sg13g2_and2_1
xand8 wl8 wl_en_buf row8 vdd vss sg13g2_and2_1
xand9 wl9 wl_en_buf row9 vdd vss sg13g2_and2_1
xand10 wl10 wl_en_buf row10 vdd vss sg13g2_and2_1
xand11 wl11 wl_en_buf row11 vdd vss sg13g2_and2_1
xand12 wl12 wl_en_buf row12 vdd vss sg13g2_and2_1
xand13 wl13 wl_en_buf row13 vdd vss sg13g2_and2_1
xand14 wl14 wl_en_buf row14 vdd vss sg13g2_and2_1
xand15 wl15 wl_en_buf row15 vdd vss sg13g2_and2_1

* wl_en_buf runs past 16 rows of 2.4 um
xw_wl_en_buf wl_en_buf vss cparasitic c=8f
.ends row_decoder
