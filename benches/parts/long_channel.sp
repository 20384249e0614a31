.subckt long_channel inp inn outp outn
* The board channel lengthened from 16 to 24 of its sections (300 to 450 mm of loss), ahead of the
* same lossless 50 ohm lines. board_channel.sp holds the section and is included with this file.

* LOSS SECTIONS
Xsec1 inp inn s1p s1n board_channel_section $ 0 to 19 mm
Xsec2 s1p s1n s2p s2n board_channel_section $ 19 to 38 mm
Xsec3 s2p s2n s3p s3n board_channel_section $ 38 to 56 mm
Xsec4 s3p s3n s4p s4n board_channel_section $ 56 to 75 mm
Xsec5 s4p s4n s5p s5n board_channel_section $ 75 to 94 mm
Xsec6 s5p s5n s6p s6n board_channel_section $ 94 to 112 mm
Xsec7 s6p s6n s7p s7n board_channel_section $ 112 to 131 mm
Xsec8 s7p s7n s8p s8n board_channel_section $ 131 to 150 mm
Xsec9 s8p s8n s9p s9n board_channel_section $ 150 to 169 mm
Xsec10 s9p s9n s10p s10n board_channel_section $ 169 to 188 mm
Xsec11 s10p s10n s11p s11n board_channel_section $ 188 to 206 mm
Xsec12 s11p s11n s12p s12n board_channel_section $ 206 to 225 mm
Xsec13 s12p s12n s13p s13n board_channel_section $ 225 to 244 mm
Xsec14 s13p s13n s14p s14n board_channel_section $ 244 to 262 mm
Xsec15 s14p s14n s15p s15n board_channel_section $ 262 to 281 mm
Xsec16 s15p s15n s16p s16n board_channel_section $ 281 to 300 mm
Xsec17 s16p s16n s17p s17n board_channel_section $ 300 to 319 mm
Xsec18 s17p s17n s18p s18n board_channel_section $ 319 to 338 mm
Xsec19 s18p s18n s19p s19n board_channel_section $ 338 to 356 mm
Xsec20 s19p s19n s20p s20n board_channel_section $ 356 to 375 mm
Xsec21 s20p s20n s21p s21n board_channel_section $ 375 to 394 mm
Xsec22 s21p s21n s22p s22n board_channel_section $ 394 to 412 mm
Xsec23 s22p s22n s23p s23n board_channel_section $ 412 to 431 mm
Xsec24 s23p s23n s24p s24n board_channel_section $ 431 to 450 mm

* FLIGHT TIME
* The lines keep the board channel's 1.9 ns, so the lane's timing is the same on both channels.
Tp s24p 0 outp 0 z0=50 td=1.9n rel=10
Tn s24n 0 outn 0 z0=50 td=1.9n rel=10
.ends long_channel
