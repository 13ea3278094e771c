* Bench drive of the vanxo macro's pins
* IREF through 100 Mohm and 0.2 pF (R6); each static pin through 1 kohm; lin_code's bit 9 the sign
.func bit(c, i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
Vdd vdd 0 {vdd}
Iiref vdd iref dc 5u
Riref vdd iref 100meg
Ciref vdd iref 0.2p
Vrange vrange 0 dc {vdd*rng}
Rrange vrange range 1k
* RST_N: high in DC analyses; in a transient low from the start, released at rst_release by a 1 ns edge
Vrstn vrstn 0 dc {vdd} pwl(0 0 {rst_release} 0 {rst_release + 1n} {vdd})
Rrstn vrstn rst_n 1k
Vtrim_cap0 vtrim_cap0 0 dc {vdd*bit(cap_code, 0)}
Rtrim_cap0 vtrim_cap0 trim_cap0 1k
Vtrim_cap1 vtrim_cap1 0 dc {vdd*bit(cap_code, 1)}
Rtrim_cap1 vtrim_cap1 trim_cap1 1k
Vtrim_cap2 vtrim_cap2 0 dc {vdd*bit(cap_code, 2)}
Rtrim_cap2 vtrim_cap2 trim_cap2 1k
Vtrim_ofs0 vtrim_ofs0 0 dc {vdd*bit(ofs_code, 0)}
Rtrim_ofs0 vtrim_ofs0 trim_ofs0 1k
Vtrim_ofs1 vtrim_ofs1 0 dc {vdd*bit(ofs_code, 1)}
Rtrim_ofs1 vtrim_ofs1 trim_ofs1 1k
Vtrim_ofs2 vtrim_ofs2 0 dc {vdd*bit(ofs_code, 2)}
Rtrim_ofs2 vtrim_ofs2 trim_ofs2 1k
Vtrim_ofs3 vtrim_ofs3 0 dc {vdd*bit(ofs_code, 3)}
Rtrim_ofs3 vtrim_ofs3 trim_ofs3 1k
Vtrim_ofs4 vtrim_ofs4 0 dc {vdd*bit(ofs_code, 4)}
Rtrim_ofs4 vtrim_ofs4 trim_ofs4 1k
Vtrim_ofs5 vtrim_ofs5 0 dc {vdd*bit(ofs_code, 5)}
Rtrim_ofs5 vtrim_ofs5 trim_ofs5 1k
Vtrim_ofs6 vtrim_ofs6 0 dc {vdd*bit(ofs_code, 6)}
Rtrim_ofs6 vtrim_ofs6 trim_ofs6 1k
Vtrim_ofs7 vtrim_ofs7 0 dc {vdd*bit(ofs_code, 7)}
Rtrim_ofs7 vtrim_ofs7 trim_ofs7 1k
Vtrim_ofs8 vtrim_ofs8 0 dc {vdd*bit(ofs_code, 8)}
Rtrim_ofs8 vtrim_ofs8 trim_ofs8 1k
Vtrim_lin0 vtrim_lin0 0 dc {vdd*bit(lin_code, 0)}
Rtrim_lin0 vtrim_lin0 trim_lin0 1k
Vtrim_lin1 vtrim_lin1 0 dc {vdd*bit(lin_code, 1)}
Rtrim_lin1 vtrim_lin1 trim_lin1 1k
Vtrim_lin2 vtrim_lin2 0 dc {vdd*bit(lin_code, 2)}
Rtrim_lin2 vtrim_lin2 trim_lin2 1k
Vtrim_lin3 vtrim_lin3 0 dc {vdd*bit(lin_code, 3)}
Rtrim_lin3 vtrim_lin3 trim_lin3 1k
Vtrim_lin4 vtrim_lin4 0 dc {vdd*bit(lin_code, 4)}
Rtrim_lin4 vtrim_lin4 trim_lin4 1k
Vtrim_lin5 vtrim_lin5 0 dc {vdd*bit(lin_code, 5)}
Rtrim_lin5 vtrim_lin5 trim_lin5 1k
Vtrim_lin6 vtrim_lin6 0 dc {vdd*bit(lin_code, 6)}
Rtrim_lin6 vtrim_lin6 trim_lin6 1k
Vtrim_lin7 vtrim_lin7 0 dc {vdd*bit(lin_code, 7)}
Rtrim_lin7 vtrim_lin7 trim_lin7 1k
Vtrim_lin8 vtrim_lin8 0 dc {vdd*bit(lin_code, 8)}
Rtrim_lin8 vtrim_lin8 trim_lin8 1k
Vtrim_lin9 vtrim_lin9 0 dc {vdd*bit(lin_code, 9)}
Rtrim_lin9 vtrim_lin9 trim_lin9 1k
Vtrim_cub0 vtrim_cub0 0 dc {vdd*bit(cub_code, 0)}
Rtrim_cub0 vtrim_cub0 trim_cub0 1k
Vtrim_cub1 vtrim_cub1 0 dc {vdd*bit(cub_code, 1)}
Rtrim_cub1 vtrim_cub1 trim_cub1 1k
Vtrim_cub2 vtrim_cub2 0 dc {vdd*bit(cub_code, 2)}
Rtrim_cub2 vtrim_cub2 trim_cub2 1k
Vtrim_cub3 vtrim_cub3 0 dc {vdd*bit(cub_code, 3)}
Rtrim_cub3 vtrim_cub3 trim_cub3 1k
Vtrim_cub4 vtrim_cub4 0 dc {vdd*bit(cub_code, 4)}
Rtrim_cub4 vtrim_cub4 trim_cub4 1k
Vtrim_cub5 vtrim_cub5 0 dc {vdd*bit(cub_code, 5)}
Rtrim_cub5 vtrim_cub5 trim_cub5 1k
Vtrim_cub6 vtrim_cub6 0 dc {vdd*bit(cub_code, 6)}
Rtrim_cub6 vtrim_cub6 trim_cub6 1k
Vtrim_t00 vtrim_t00 0 dc {vdd*bit(t0_code, 0)}
Rtrim_t00 vtrim_t00 trim_t00 1k
Vtrim_t01 vtrim_t01 0 dc {vdd*bit(t0_code, 1)}
Rtrim_t01 vtrim_t01 trim_t01 1k
Vtrim_t02 vtrim_t02 0 dc {vdd*bit(t0_code, 2)}
Rtrim_t02 vtrim_t02 trim_t02 1k
Vtrim_t03 vtrim_t03 0 dc {vdd*bit(t0_code, 3)}
Rtrim_t03 vtrim_t03 trim_t03 1k
Vtrim_t04 vtrim_t04 0 dc {vdd*bit(t0_code, 4)}
Rtrim_t04 vtrim_t04 trim_t04 1k
Vtrim_t05 vtrim_t05 0 dc {vdd*bit(t0_code, 5)}
Rtrim_t05 vtrim_t05 trim_t05 1k
Vtrim_t06 vtrim_t06 0 dc {vdd*bit(t0_code, 6)}
Rtrim_t06 vtrim_t06 trim_t06 1k
Vrdy_sel0 vrdy_sel0 0 dc {vdd*bit(rdy_code, 0)}
Rrdy_sel0 vrdy_sel0 rdy_sel0 1k
Vrdy_sel1 vrdy_sel1 0 dc {vdd*bit(rdy_code, 1)}
Rrdy_sel1 vrdy_sel1 rdy_sel1 1k
Vrdy_sel2 vrdy_sel2 0 dc {vdd*bit(rdy_code, 2)}
Rrdy_sel2 vrdy_sel2 rdy_sel2 1k
Vrdy_sel3 vrdy_sel3 0 dc {vdd*bit(rdy_code, 3)}
Rrdy_sel3 vrdy_sel3 rdy_sel3 1k
Xvanxo xi iref range trim_cap0 trim_cap1 trim_cap2
+ trim_ofs0 trim_ofs1 trim_ofs2 trim_ofs3 trim_ofs4 trim_ofs5 trim_ofs6 trim_ofs7 trim_ofs8
+ trim_lin0 trim_lin1 trim_lin2 trim_lin3 trim_lin4 trim_lin5 trim_lin6 trim_lin7 trim_lin8 trim_lin9
+ trim_cub0 trim_cub1 trim_cub2 trim_cub3 trim_cub4 trim_cub5 trim_cub6
+ trim_t00 trim_t01 trim_t02 trim_t03 trim_t04 trim_t05 trim_t06
+ rdy_sel0 rdy_sel1 rdy_sel2 rdy_sel3 rst_n clk_out ready vdd 0 vanxo
Cclk clk_out 0 20f
Cready ready 0 5f
Xstray xi 0 xtal_stray
