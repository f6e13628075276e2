* ----------------------------------------------------------------------------
* common.inc  Supply, reference, clock and loads for the plain decks
* ----------------------------------------------------------------------------

* supply and reference
* The supply ramps from vstart over tramp (both set by each deck). IREF comes
* from a 10 uA source of 1 Mohm output resistance.
VDD VDD 0 pwl(0 {vstart} {tramp} {vdd})
IREF VDD IREF 10u
RREF VDD IREF 1meg

* clock
* 20 MHz through 500 ohm with 1 ns edges; decks that need a DC point set VCLK to 0.
VCLK CLKD 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
RCLK CLKD CLK 500

* crossing held straight, through a logic driver's resistance
VSTR STRD 0 {vdd}
RSTR STRD STR 1k
VCRS CRSD 0 0
RCRS CRSD CRS 1k

* RUN through a logic driver's resistance, released at trun (set by each deck)
VRUN RUND 0 pwl(0 0 {trun} 0 {trun+1n} {vdd})
RRUN RUND RUN 1k

* flip-flop inputs of the sequencer, about 2 fF each
CQA0 QA0 0 2f
CQA1 QA1 0 2f
CQA2 QA2 0 2f
CQA3 QA3 0 2f
CQA4 QA4 0 2f
CQB0 QB0 0 2f
CQB1 QB1 0 2f
CQB2 QB2 0 2f
CQB3 QB3 0 2f
CQB4 QB4 0 2f
CMA0 MA0 0 2f
CMA1 MA1 0 2f
CMA2 MA2 0 2f
CMA3 MA3 0 2f
CMB0 MB0 0 2f
CMB1 MB1 0 2f
CMB2 MB2 0 2f
CMB3 MB3 0 2f

* analog blocks
XDUT IREF CLK RUN STR CRS QA0 QA1 QA2 QA3 QA4 QB0 QB1 QB2 QB3 QB4
+ MA0 MA1 MA2 MA3 MB0 MB1 MB2 MB3 VDD 0
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+ SELN16 SELN17 SELN18 SELN19 SELN20 SELN21 SELN22 SELN23 SELN24 SELN25 SELN26 SELN27 SELN28 SELN29 SELN30 SELN31
+ SELN32 SELN33 SELN34 SELN35 SELN36 SELN37 SELN38 SELN39 SELN40 SELN41 SELN42 SELN43 SELN44 SELN45 SELN46 SELN47
+ SELN48 SELN49 SELN50 SELN51 SELN52 SELN53 SELN54 SELN55 SELN56 SELN57 SELN58 SELN59 SELN60 SELN61 SELN62 SELN63
+ SELN64 SELN65 SELN66 SELN67 SELN68 SELN69 SELN70 SELN71 SELN72 SELN73 SELN74 SELN75 SELN76 SELN77 SELN78 SELN79
+ SELN80 SELN81 SELN82 SELN83 SELN84 SELN85 SELN86 SELN87 SELN88 SELN89 SELN90 SELN91 SELN92 SELN93 SELN94 SELN95
+ SELN96 SELN97 SELN98 SELN99 SELN100 SELN101 SELN102 SELN103 SELN104 SELN105 SELN106 SELN107 SELN108 SELN109 SELN110 SELN111
+ SELN112 SELN113 SELN114 SELN115 SELN116 SELN117 SELN118 SELN119 SELN120 SELN121 SELN122 SELN123 SELN124 SELN125 SELN126 SELN127
+ noriq_analog
