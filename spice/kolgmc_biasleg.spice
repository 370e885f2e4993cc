.subckt kolgmc_biasleg VSS NG NC ITRACK
* SINK LEG TO KOLGMC_TRACK
* A sink leg of kolgmc_bias, drawn with its other legs, in a cell of its own only so that kolgmc_top can
* place it last: every older device then keeps its mismatch draw for a given seed.
xmst ST NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 10 uA, as the vcbuf's leg
xmstc ITRACK NC ST VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2
.ends kolgmc_biasleg
