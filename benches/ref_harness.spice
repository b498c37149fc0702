* reference core with its own supply, reference current and pins, at the harness's band code
vdd2 vsup2 0 {vdd}
rdd2 vsup2 vdd2 0.1
iref2 aux riref {iref_ref}
rref2 aux riref 1meg
cref2 riref 0 1p
ven2 en2p 0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
ren2 en2p en2 500
vrb0 rb0p 0 dc {code0*vdd}
rrb0 rb0p rb0 500
vrb1 rb1p 0 dc {code1*vdd}
rrb1 rb1p rb1 500
vrb2 rb2p 0 dc {code2*vdd}
rrb2 rb2p rb2 500
vtr vtrp 0 dc {vtune_ref}
rtr vtrp vtr 1k
xref rp rn rtail riref en2 rb0 rb1 rb2 vtr vdd2 0 ref_core
