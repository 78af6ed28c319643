* Stand-ins for the kit devices of the split bench
* Each draw is a fixed step that MC_MM_SWITCH turns on, so a test knows every
* value that the bench must read.
.param MC_MM_SWITCH=1

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nmos w={w*1u} l={l*1u} delvto={-3m*MC_MM_SWITCH}
.model standin_nmos nmos level=54 version=4.8
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rhead r0 rb {500*(1+0.05*MC_MM_SWITCH)}
rbody rb r1 {400*(1-0.02*MC_MM_SWITCH)}
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35
.ends sky130_fd_pr__res_high_po_0p35

.subckt sky130_fd_pr__res_generic_po r0 r1 w=1 l=0
rsky130_fd_pr__res_generic_po r0 r1 {1000*(1-0.1*MC_MM_SWITCH)}
.ends sky130_fd_pr__res_generic_po
