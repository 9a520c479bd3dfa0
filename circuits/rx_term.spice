.subckt rx_term pad en vss

* 64.7 ohm of rppd above a 3.3 ohm switch
XRterm pad mid vss rppd w=10u l=2.23u b=0
XMswitch mid en vss vss sg13_lv_nmos w=200u l=0.13u ng=40

.ends rx_term
