* kit output buffers of the logic, and the routing to the macro
xbuf_en en en_q dvdd 0 sg13g2_buf_1
xbuf_sel1 sel1 sel1_q dvdd 0 sg13g2_buf_1
xbuf_sel0 sel0 sel0_q dvdd 0 sg13g2_buf_1
xbuf_swap swap swap_q dvdd 0 sg13g2_buf_1
cen en 0 20f
csel1 sel1 0 20f
csel0 sel0 0 20f
cswap swap 0 20f
cbit bit 0 30f
