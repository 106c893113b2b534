* 1:2 tap transformer, lumped, the same at every corner
* Primary 4 nH (Q 8 at 2 GHz), two secondary halves of 4 nH (Q 6 at 2 GHz),
* centre tap to vss through 1 nH. Losses are series resistors at 2 GHz.
.subckt transformer tap sec_p sec_n vss
Rp tap p1 6.283
Lp p1 vss 4n
Rsp sec_p s1 8.378
Lsp s1 ct 4n
Lsn ct s2 4n
Rsn s2 sec_n 8.378
Lct ct vss 1n
Kps Lp Lsp 0.85
Kpn Lp Lsn 0.85
Kss Lsp Lsn 0.9
.ends transformer
