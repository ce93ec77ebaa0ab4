# vco: varactor span short of 2.5 band steps

With 15 um of sg13_hv_nmos a section, the tuning span of band 30 was 259 MHz
against a 106 MHz step to band 31, 2.44 steps, and band 0 held 2.52 (range
bench, typical corner). A 10% wider varactor then gave 2.42 steps at band 0
at the slow corner. The band search needs at least 2.5 at every corner.

Each section is now 17 um wide with a 137 fF coupling capacitor (was 123 fF),
and the bank's steps are 3% smaller. Every band spans at least 2.87 steps at
the typical corner and 2.55 at the slow corner, with 374 MHz/V at band 16
(typical).
