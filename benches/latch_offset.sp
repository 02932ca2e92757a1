Latch offset
.param cm=0.88 period=8n span=48m single_load=5f

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Strobe, high for the second half of every period
vclk clk_source 0 pulse(0 {vdd} 3.95n 0.1n 0.1n 3.9n {period})
rclk clk_source clk 50

* Input difference rising by span/64 before every strobe, from -span/2
* The steps land while the latches are in reset, at the start of each period.
vinp inp_source 0 pwl(0 {cm+0.5*(-span/2)}
+ 0.9n {cm+0.5*(-span/2+(0)*span/64)} 1n {cm+0.5*(-span/2+(1)*span/64)} 8.9n {cm+0.5*(-span/2+(1)*span/64)} 9n {cm+0.5*(-span/2+(2)*span/64)} 16.9n {cm+0.5*(-span/2+(2)*span/64)} 17n {cm+0.5*(-span/2+(3)*span/64)}
+ 24.9n {cm+0.5*(-span/2+(3)*span/64)} 25n {cm+0.5*(-span/2+(4)*span/64)} 32.9n {cm+0.5*(-span/2+(4)*span/64)} 33n {cm+0.5*(-span/2+(5)*span/64)} 40.9n {cm+0.5*(-span/2+(5)*span/64)} 41n {cm+0.5*(-span/2+(6)*span/64)}
+ 48.9n {cm+0.5*(-span/2+(6)*span/64)} 49n {cm+0.5*(-span/2+(7)*span/64)} 56.9n {cm+0.5*(-span/2+(7)*span/64)} 57n {cm+0.5*(-span/2+(8)*span/64)} 64.9n {cm+0.5*(-span/2+(8)*span/64)} 65n {cm+0.5*(-span/2+(9)*span/64)}
+ 72.9n {cm+0.5*(-span/2+(9)*span/64)} 73n {cm+0.5*(-span/2+(10)*span/64)} 80.9n {cm+0.5*(-span/2+(10)*span/64)} 81n {cm+0.5*(-span/2+(11)*span/64)} 88.9n {cm+0.5*(-span/2+(11)*span/64)} 89n {cm+0.5*(-span/2+(12)*span/64)}
+ 96.9n {cm+0.5*(-span/2+(12)*span/64)} 97n {cm+0.5*(-span/2+(13)*span/64)} 104.9n {cm+0.5*(-span/2+(13)*span/64)} 105n {cm+0.5*(-span/2+(14)*span/64)} 112.9n {cm+0.5*(-span/2+(14)*span/64)} 113n {cm+0.5*(-span/2+(15)*span/64)}
+ 120.9n {cm+0.5*(-span/2+(15)*span/64)} 121n {cm+0.5*(-span/2+(16)*span/64)} 128.9n {cm+0.5*(-span/2+(16)*span/64)} 129n {cm+0.5*(-span/2+(17)*span/64)} 136.9n {cm+0.5*(-span/2+(17)*span/64)} 137n {cm+0.5*(-span/2+(18)*span/64)}
+ 144.9n {cm+0.5*(-span/2+(18)*span/64)} 145n {cm+0.5*(-span/2+(19)*span/64)} 152.9n {cm+0.5*(-span/2+(19)*span/64)} 153n {cm+0.5*(-span/2+(20)*span/64)} 160.9n {cm+0.5*(-span/2+(20)*span/64)} 161n {cm+0.5*(-span/2+(21)*span/64)}
+ 168.9n {cm+0.5*(-span/2+(21)*span/64)} 169n {cm+0.5*(-span/2+(22)*span/64)} 176.9n {cm+0.5*(-span/2+(22)*span/64)} 177n {cm+0.5*(-span/2+(23)*span/64)} 184.9n {cm+0.5*(-span/2+(23)*span/64)} 185n {cm+0.5*(-span/2+(24)*span/64)}
+ 192.9n {cm+0.5*(-span/2+(24)*span/64)} 193n {cm+0.5*(-span/2+(25)*span/64)} 200.9n {cm+0.5*(-span/2+(25)*span/64)} 201n {cm+0.5*(-span/2+(26)*span/64)} 208.9n {cm+0.5*(-span/2+(26)*span/64)} 209n {cm+0.5*(-span/2+(27)*span/64)}
+ 216.9n {cm+0.5*(-span/2+(27)*span/64)} 217n {cm+0.5*(-span/2+(28)*span/64)} 224.9n {cm+0.5*(-span/2+(28)*span/64)} 225n {cm+0.5*(-span/2+(29)*span/64)} 232.9n {cm+0.5*(-span/2+(29)*span/64)} 233n {cm+0.5*(-span/2+(30)*span/64)}
+ 240.9n {cm+0.5*(-span/2+(30)*span/64)} 241n {cm+0.5*(-span/2+(31)*span/64)} 248.9n {cm+0.5*(-span/2+(31)*span/64)} 249n {cm+0.5*(-span/2+(32)*span/64)} 256.9n {cm+0.5*(-span/2+(32)*span/64)} 257n {cm+0.5*(-span/2+(33)*span/64)}
+ 264.9n {cm+0.5*(-span/2+(33)*span/64)} 265n {cm+0.5*(-span/2+(34)*span/64)} 272.9n {cm+0.5*(-span/2+(34)*span/64)} 273n {cm+0.5*(-span/2+(35)*span/64)} 280.9n {cm+0.5*(-span/2+(35)*span/64)} 281n {cm+0.5*(-span/2+(36)*span/64)}
+ 288.9n {cm+0.5*(-span/2+(36)*span/64)} 289n {cm+0.5*(-span/2+(37)*span/64)} 296.9n {cm+0.5*(-span/2+(37)*span/64)} 297n {cm+0.5*(-span/2+(38)*span/64)} 304.9n {cm+0.5*(-span/2+(38)*span/64)} 305n {cm+0.5*(-span/2+(39)*span/64)}
+ 312.9n {cm+0.5*(-span/2+(39)*span/64)} 313n {cm+0.5*(-span/2+(40)*span/64)} 320.9n {cm+0.5*(-span/2+(40)*span/64)} 321n {cm+0.5*(-span/2+(41)*span/64)} 328.9n {cm+0.5*(-span/2+(41)*span/64)} 329n {cm+0.5*(-span/2+(42)*span/64)}
+ 336.9n {cm+0.5*(-span/2+(42)*span/64)} 337n {cm+0.5*(-span/2+(43)*span/64)} 344.9n {cm+0.5*(-span/2+(43)*span/64)} 345n {cm+0.5*(-span/2+(44)*span/64)} 352.9n {cm+0.5*(-span/2+(44)*span/64)} 353n {cm+0.5*(-span/2+(45)*span/64)}
+ 360.9n {cm+0.5*(-span/2+(45)*span/64)} 361n {cm+0.5*(-span/2+(46)*span/64)} 368.9n {cm+0.5*(-span/2+(46)*span/64)} 369n {cm+0.5*(-span/2+(47)*span/64)} 376.9n {cm+0.5*(-span/2+(47)*span/64)} 377n {cm+0.5*(-span/2+(48)*span/64)}
+ 384.9n {cm+0.5*(-span/2+(48)*span/64)} 385n {cm+0.5*(-span/2+(49)*span/64)} 392.9n {cm+0.5*(-span/2+(49)*span/64)} 393n {cm+0.5*(-span/2+(50)*span/64)} 400.9n {cm+0.5*(-span/2+(50)*span/64)} 401n {cm+0.5*(-span/2+(51)*span/64)}
+ 408.9n {cm+0.5*(-span/2+(51)*span/64)} 409n {cm+0.5*(-span/2+(52)*span/64)} 416.9n {cm+0.5*(-span/2+(52)*span/64)} 417n {cm+0.5*(-span/2+(53)*span/64)} 424.9n {cm+0.5*(-span/2+(53)*span/64)} 425n {cm+0.5*(-span/2+(54)*span/64)}
+ 432.9n {cm+0.5*(-span/2+(54)*span/64)} 433n {cm+0.5*(-span/2+(55)*span/64)} 440.9n {cm+0.5*(-span/2+(55)*span/64)} 441n {cm+0.5*(-span/2+(56)*span/64)} 448.9n {cm+0.5*(-span/2+(56)*span/64)} 449n {cm+0.5*(-span/2+(57)*span/64)}
+ 456.9n {cm+0.5*(-span/2+(57)*span/64)} 457n {cm+0.5*(-span/2+(58)*span/64)} 464.9n {cm+0.5*(-span/2+(58)*span/64)} 465n {cm+0.5*(-span/2+(59)*span/64)} 472.9n {cm+0.5*(-span/2+(59)*span/64)} 473n {cm+0.5*(-span/2+(60)*span/64)}
+ 480.9n {cm+0.5*(-span/2+(60)*span/64)} 481n {cm+0.5*(-span/2+(61)*span/64)} 488.9n {cm+0.5*(-span/2+(61)*span/64)} 489n {cm+0.5*(-span/2+(62)*span/64)} 496.9n {cm+0.5*(-span/2+(62)*span/64)} 497n {cm+0.5*(-span/2+(63)*span/64)}
+ 504.9n {cm+0.5*(-span/2+(63)*span/64)} 505n {cm+0.5*(-span/2+(64)*span/64)})
vinn inn_source 0 pwl(0 {cm-0.5*(-span/2)}
+ 0.9n {cm-0.5*(-span/2+(0)*span/64)} 1n {cm-0.5*(-span/2+(1)*span/64)} 8.9n {cm-0.5*(-span/2+(1)*span/64)} 9n {cm-0.5*(-span/2+(2)*span/64)} 16.9n {cm-0.5*(-span/2+(2)*span/64)} 17n {cm-0.5*(-span/2+(3)*span/64)}
+ 24.9n {cm-0.5*(-span/2+(3)*span/64)} 25n {cm-0.5*(-span/2+(4)*span/64)} 32.9n {cm-0.5*(-span/2+(4)*span/64)} 33n {cm-0.5*(-span/2+(5)*span/64)} 40.9n {cm-0.5*(-span/2+(5)*span/64)} 41n {cm-0.5*(-span/2+(6)*span/64)}
+ 48.9n {cm-0.5*(-span/2+(6)*span/64)} 49n {cm-0.5*(-span/2+(7)*span/64)} 56.9n {cm-0.5*(-span/2+(7)*span/64)} 57n {cm-0.5*(-span/2+(8)*span/64)} 64.9n {cm-0.5*(-span/2+(8)*span/64)} 65n {cm-0.5*(-span/2+(9)*span/64)}
+ 72.9n {cm-0.5*(-span/2+(9)*span/64)} 73n {cm-0.5*(-span/2+(10)*span/64)} 80.9n {cm-0.5*(-span/2+(10)*span/64)} 81n {cm-0.5*(-span/2+(11)*span/64)} 88.9n {cm-0.5*(-span/2+(11)*span/64)} 89n {cm-0.5*(-span/2+(12)*span/64)}
+ 96.9n {cm-0.5*(-span/2+(12)*span/64)} 97n {cm-0.5*(-span/2+(13)*span/64)} 104.9n {cm-0.5*(-span/2+(13)*span/64)} 105n {cm-0.5*(-span/2+(14)*span/64)} 112.9n {cm-0.5*(-span/2+(14)*span/64)} 113n {cm-0.5*(-span/2+(15)*span/64)}
+ 120.9n {cm-0.5*(-span/2+(15)*span/64)} 121n {cm-0.5*(-span/2+(16)*span/64)} 128.9n {cm-0.5*(-span/2+(16)*span/64)} 129n {cm-0.5*(-span/2+(17)*span/64)} 136.9n {cm-0.5*(-span/2+(17)*span/64)} 137n {cm-0.5*(-span/2+(18)*span/64)}
+ 144.9n {cm-0.5*(-span/2+(18)*span/64)} 145n {cm-0.5*(-span/2+(19)*span/64)} 152.9n {cm-0.5*(-span/2+(19)*span/64)} 153n {cm-0.5*(-span/2+(20)*span/64)} 160.9n {cm-0.5*(-span/2+(20)*span/64)} 161n {cm-0.5*(-span/2+(21)*span/64)}
+ 168.9n {cm-0.5*(-span/2+(21)*span/64)} 169n {cm-0.5*(-span/2+(22)*span/64)} 176.9n {cm-0.5*(-span/2+(22)*span/64)} 177n {cm-0.5*(-span/2+(23)*span/64)} 184.9n {cm-0.5*(-span/2+(23)*span/64)} 185n {cm-0.5*(-span/2+(24)*span/64)}
+ 192.9n {cm-0.5*(-span/2+(24)*span/64)} 193n {cm-0.5*(-span/2+(25)*span/64)} 200.9n {cm-0.5*(-span/2+(25)*span/64)} 201n {cm-0.5*(-span/2+(26)*span/64)} 208.9n {cm-0.5*(-span/2+(26)*span/64)} 209n {cm-0.5*(-span/2+(27)*span/64)}
+ 216.9n {cm-0.5*(-span/2+(27)*span/64)} 217n {cm-0.5*(-span/2+(28)*span/64)} 224.9n {cm-0.5*(-span/2+(28)*span/64)} 225n {cm-0.5*(-span/2+(29)*span/64)} 232.9n {cm-0.5*(-span/2+(29)*span/64)} 233n {cm-0.5*(-span/2+(30)*span/64)}
+ 240.9n {cm-0.5*(-span/2+(30)*span/64)} 241n {cm-0.5*(-span/2+(31)*span/64)} 248.9n {cm-0.5*(-span/2+(31)*span/64)} 249n {cm-0.5*(-span/2+(32)*span/64)} 256.9n {cm-0.5*(-span/2+(32)*span/64)} 257n {cm-0.5*(-span/2+(33)*span/64)}
+ 264.9n {cm-0.5*(-span/2+(33)*span/64)} 265n {cm-0.5*(-span/2+(34)*span/64)} 272.9n {cm-0.5*(-span/2+(34)*span/64)} 273n {cm-0.5*(-span/2+(35)*span/64)} 280.9n {cm-0.5*(-span/2+(35)*span/64)} 281n {cm-0.5*(-span/2+(36)*span/64)}
+ 288.9n {cm-0.5*(-span/2+(36)*span/64)} 289n {cm-0.5*(-span/2+(37)*span/64)} 296.9n {cm-0.5*(-span/2+(37)*span/64)} 297n {cm-0.5*(-span/2+(38)*span/64)} 304.9n {cm-0.5*(-span/2+(38)*span/64)} 305n {cm-0.5*(-span/2+(39)*span/64)}
+ 312.9n {cm-0.5*(-span/2+(39)*span/64)} 313n {cm-0.5*(-span/2+(40)*span/64)} 320.9n {cm-0.5*(-span/2+(40)*span/64)} 321n {cm-0.5*(-span/2+(41)*span/64)} 328.9n {cm-0.5*(-span/2+(41)*span/64)} 329n {cm-0.5*(-span/2+(42)*span/64)}
+ 336.9n {cm-0.5*(-span/2+(42)*span/64)} 337n {cm-0.5*(-span/2+(43)*span/64)} 344.9n {cm-0.5*(-span/2+(43)*span/64)} 345n {cm-0.5*(-span/2+(44)*span/64)} 352.9n {cm-0.5*(-span/2+(44)*span/64)} 353n {cm-0.5*(-span/2+(45)*span/64)}
+ 360.9n {cm-0.5*(-span/2+(45)*span/64)} 361n {cm-0.5*(-span/2+(46)*span/64)} 368.9n {cm-0.5*(-span/2+(46)*span/64)} 369n {cm-0.5*(-span/2+(47)*span/64)} 376.9n {cm-0.5*(-span/2+(47)*span/64)} 377n {cm-0.5*(-span/2+(48)*span/64)}
+ 384.9n {cm-0.5*(-span/2+(48)*span/64)} 385n {cm-0.5*(-span/2+(49)*span/64)} 392.9n {cm-0.5*(-span/2+(49)*span/64)} 393n {cm-0.5*(-span/2+(50)*span/64)} 400.9n {cm-0.5*(-span/2+(50)*span/64)} 401n {cm-0.5*(-span/2+(51)*span/64)}
+ 408.9n {cm-0.5*(-span/2+(51)*span/64)} 409n {cm-0.5*(-span/2+(52)*span/64)} 416.9n {cm-0.5*(-span/2+(52)*span/64)} 417n {cm-0.5*(-span/2+(53)*span/64)} 424.9n {cm-0.5*(-span/2+(53)*span/64)} 425n {cm-0.5*(-span/2+(54)*span/64)}
+ 432.9n {cm-0.5*(-span/2+(54)*span/64)} 433n {cm-0.5*(-span/2+(55)*span/64)} 440.9n {cm-0.5*(-span/2+(55)*span/64)} 441n {cm-0.5*(-span/2+(56)*span/64)} 448.9n {cm-0.5*(-span/2+(56)*span/64)} 449n {cm-0.5*(-span/2+(57)*span/64)}
+ 456.9n {cm-0.5*(-span/2+(57)*span/64)} 457n {cm-0.5*(-span/2+(58)*span/64)} 464.9n {cm-0.5*(-span/2+(58)*span/64)} 465n {cm-0.5*(-span/2+(59)*span/64)} 472.9n {cm-0.5*(-span/2+(59)*span/64)} 473n {cm-0.5*(-span/2+(60)*span/64)}
+ 480.9n {cm-0.5*(-span/2+(60)*span/64)} 481n {cm-0.5*(-span/2+(61)*span/64)} 488.9n {cm-0.5*(-span/2+(61)*span/64)} 489n {cm-0.5*(-span/2+(62)*span/64)} 496.9n {cm-0.5*(-span/2+(62)*span/64)} 497n {cm-0.5*(-span/2+(63)*span/64)}
+ 504.9n {cm-0.5*(-span/2+(63)*span/64)} 505n {cm-0.5*(-span/2+(64)*span/64)})

* Latch inputs through about the coupling cap's impedance
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 200f
cinn inn 0 200f

* Twenty latches, each with its own mismatch draw, equal loads on both outputs
xlatch0 inp inn clk outp0 outn0 vdd vss fine_latch
cload_p0 outp0 0 5f
cload_n0 outn0 0 5f
xlatch1 inp inn clk outp1 outn1 vdd vss fine_latch
cload_p1 outp1 0 5f
cload_n1 outn1 0 5f
xlatch2 inp inn clk outp2 outn2 vdd vss fine_latch
cload_p2 outp2 0 5f
cload_n2 outn2 0 5f
xlatch3 inp inn clk outp3 outn3 vdd vss fine_latch
cload_p3 outp3 0 5f
cload_n3 outn3 0 5f
xlatch4 inp inn clk outp4 outn4 vdd vss fine_latch
cload_p4 outp4 0 5f
cload_n4 outn4 0 5f
xlatch5 inp inn clk outp5 outn5 vdd vss fine_latch
cload_p5 outp5 0 5f
cload_n5 outn5 0 5f
xlatch6 inp inn clk outp6 outn6 vdd vss fine_latch
cload_p6 outp6 0 5f
cload_n6 outn6 0 5f
xlatch7 inp inn clk outp7 outn7 vdd vss fine_latch
cload_p7 outp7 0 5f
cload_n7 outn7 0 5f
xlatch8 inp inn clk outp8 outn8 vdd vss fine_latch
cload_p8 outp8 0 5f
cload_n8 outn8 0 5f
xlatch9 inp inn clk outp9 outn9 vdd vss fine_latch
cload_p9 outp9 0 5f
cload_n9 outn9 0 5f
xlatch10 inp inn clk outp10 outn10 vdd vss fine_latch
cload_p10 outp10 0 5f
cload_n10 outn10 0 5f
xlatch11 inp inn clk outp11 outn11 vdd vss fine_latch
cload_p11 outp11 0 5f
cload_n11 outn11 0 5f
xlatch12 inp inn clk outp12 outn12 vdd vss fine_latch
cload_p12 outp12 0 5f
cload_n12 outn12 0 5f
xlatch13 inp inn clk outp13 outn13 vdd vss fine_latch
cload_p13 outp13 0 5f
cload_n13 outn13 0 5f
xlatch14 inp inn clk outp14 outn14 vdd vss fine_latch
cload_p14 outp14 0 5f
cload_n14 outn14 0 5f
xlatch15 inp inn clk outp15 outn15 vdd vss fine_latch
cload_p15 outp15 0 5f
cload_n15 outn15 0 5f
xlatch16 inp inn clk outp16 outn16 vdd vss fine_latch
cload_p16 outp16 0 5f
cload_n16 outn16 0 5f
xlatch17 inp inn clk outp17 outn17 vdd vss fine_latch
cload_p17 outp17 0 5f
cload_n17 outn17 0 5f
xlatch18 inp inn clk outp18 outn18 vdd vss fine_latch
cload_p18 outp18 0 5f
cload_n18 outn18 0 5f
xlatch19 inp inn clk outp19 outn19 vdd vss fine_latch
cload_p19 outp19 0 5f
cload_n19 outn19 0 5f

* One latch with the load on outp alone, as when only one output is read
xlatch_single inp inn clk outp_single outn_single vdd vss fine_latch
cload_single outp_single 0 {single_load}

.control
set num_threads=1
save clk inp_source inn_source outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11
+ outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outn0 outn1 outn2 outn3 outn4 outn5
+ outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19
+ outp_single outn_single
tran 10p 520n 0 50p
wrdata latch_offset.txt v(clk) v(inp_source) v(inn_source) v(outp0) v(outp1) v(outp2) v(outp3) v(outp4)
+ v(outp5) v(outp6) v(outp7) v(outp8) v(outp9) v(outp10) v(outp11) v(outp12) v(outp13) v(outp14)
+ v(outp15) v(outp16) v(outp17) v(outp18) v(outp19) v(outn0) v(outn1) v(outn2) v(outn3) v(outn4)
+ v(outn5) v(outn6) v(outn7) v(outn8) v(outn9) v(outn10) v(outn11) v(outn12) v(outn13) v(outn14)
+ v(outn15) v(outn16) v(outn17) v(outn18) v(outn19) v(outp_single) v(outn_single)
echo "record written"
.endc
.end
