* jot source follower with its row-select switch

* the follower sits in its own well and is long enough for a gain near 0.99 over the corners,
* and wide enough to run in weak inversion at 4 uA, where its gm is highest for that current
* drain-side select: a pfet passes the full supply, so no boosted select level is needed
.subckt jot col gate select_b vjot vss
xselect drain select_b vjot vjot sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xfollower drain gate col col sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=4 ad=4.35 as=8.7 pd=32.9 ps=65.8 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* 2 pF, 1000-jot column line in four sections; the selected jot sits at the far end
.subckt column_line near far
c1 far 0 0.25p
r1 far n1 250
c2 n1 0 0.5p
r2 n1 n2 250
c3 n2 0 0.5p
r3 n2 n3 250
c4 n3 0 0.5p
r4 n3 near 250
c5 near 0 0.25p
.ends
