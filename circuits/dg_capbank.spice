* ============================================================================
* dg_capbank.spice   binary switched cap_cmim array, one side
* ============================================================================
* Bit k switches 2^k unit capacitors, each its own instance so that every
* unit takes its own mismatch draw. A set bit ties the bottom plates to bot
* (vss in the filter, the driven plate in the injector). The cell holds
* devices only, so a drawn section can hold it; the level above carries the
* wire load of its top plate.

.subckt dg_capbank top bot c0 c1 c2 c3 vss cu=2.9u cf=7u wsu=1u

* fixed part
xcf top bot cap_cmim w={cf} l={cf}

* unit capacitors
xcu0_0 top b0 cap_cmim w={cu} l={cu}
xcu1_0 top b1 cap_cmim w={cu} l={cu}
xcu1_1 top b1 cap_cmim w={cu} l={cu}
xcu2_0 top b2 cap_cmim w={cu} l={cu}
xcu2_1 top b2 cap_cmim w={cu} l={cu}
xcu2_2 top b2 cap_cmim w={cu} l={cu}
xcu2_3 top b2 cap_cmim w={cu} l={cu}
xcu3_0 top b3 cap_cmim w={cu} l={cu}
xcu3_1 top b3 cap_cmim w={cu} l={cu}
xcu3_2 top b3 cap_cmim w={cu} l={cu}
xcu3_3 top b3 cap_cmim w={cu} l={cu}
xcu3_4 top b3 cap_cmim w={cu} l={cu}
xcu3_5 top b3 cap_cmim w={cu} l={cu}
xcu3_6 top b3 cap_cmim w={cu} l={cu}
xcu3_7 top b3 cap_cmim w={cu} l={cu}

* switches
* wsu = 1 um per unit keeps Ron C of every bit near 15 ps (estimate), a
* pole above 10 GHz; off, each switch's junction adds about 0.3 fF a unit
xsw0 b0 c0 bot vss sg13_lv_nmos w={1*wsu} l=0.13u ng=1 ad={1*wsu*0.3u} as={1*wsu*0.3u} pd={1*(2*wsu+0.6u)} ps={1*(2*wsu+0.6u)}
xsw1 b1 c1 bot vss sg13_lv_nmos w={2*wsu} l=0.13u ng=2 ad={2*wsu*0.3u} as={2*wsu*0.3u} pd={2*(2*wsu+0.6u)} ps={2*(2*wsu+0.6u)}
xsw2 b2 c2 bot vss sg13_lv_nmos w={4*wsu} l=0.13u ng=4 ad={4*wsu*0.3u} as={4*wsu*0.3u} pd={4*(2*wsu+0.6u)} ps={4*(2*wsu+0.6u)}
xsw3 b3 c3 bot vss sg13_lv_nmos w={8*wsu} l=0.13u ng=8 ad={8*wsu*0.3u} as={8*wsu*0.3u} pd={8*(2*wsu+0.6u)} ps={8*(2*wsu+0.6u)}
.ends dg_capbank
