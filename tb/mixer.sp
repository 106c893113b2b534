* passive mixer input, as the LNTA load: 10 pF in series with 50 ohm, kit devices
.subckt mixer out vss
* four 40.8 um squares at 1.5 fF/um2 make 10 pF
XC1 out m cap_cmim w=40.8u l=40.8u
XC2 out m cap_cmim w=40.8u l=40.8u
XC3 out m cap_cmim w=40.8u l=40.8u
XC4 out m cap_cmim w=40.8u l=40.8u
* 50 ohm with both heads: 260 ohm/sq body, w 10 um
XR1 m vss vss rppd w=10u l=1.65u b=0
* bottom plates on m, where 50 ohm swamps them: 4 x 18.7 fF by the cap_rfcmim oxide term
XCw1 m vss cparasitic c=75f
.ends mixer
