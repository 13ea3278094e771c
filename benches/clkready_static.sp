* Clock-ready logic at rest
* At DC the logic is static (RST_N high, CKRAW still) and sets no analog node, while its kit
* transistors make each DC point about five times slower: DC decks and osc_twice put CKRAW's pin
* load in its place (build/logic/clkready_ckraw.sp). CLK_OUT and READY are held low.
.subckt clkready_static CKRAW RST_N RDY_SEL0 RDY_SEL1 RDY_SEL2 RDY_SEL3 CLK_OUT READY VDD VSS
Xckraw CKRAW VSS clkready_ckraw
Rclk_out CLK_OUT VSS 1meg
Rready READY VSS 1meg
.ends clkready_static
