wimnpath LO mismatch, first part: the divider alone settles its duty loop at the minimum clk_lo swing
.include header.spice
.include wimn_lodiv.spice

.param pi=3.14159265358979
.param lo_amp=0.2
.param t_en=4n

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vclk clk_src 0 {vdd}
rclk clk_src clk_en 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren en_src lo_en 50

* CLOCK
* The minimum swing that the pin accepts, from a 50 ohm source. The run ends
* after 60 whole periods (69.284 ns), where the second part starts its sine.
blo lo_src 0 v={vdd/2 + lo_amp*sin(2*pi*866e6*time)}
rlo lo_src clk_lo 50

* DEVICE UNDER TEST
* The flip-flops run while the loop settles, because their clock load moves
* the duty of clk_in by about 0.07 %. Each output carries the gates of two
* NAND3 inputs of the core (7.2 um at 0.15 um).
xlodiv clk_lo lo_en clk_en i ib q qb vdd 0 wimn_lodiv
cnand_i i 0 15f
cnand_ib ib 0 15f
cnand_q q 0 15f
cnand_qb qb 0 15f

* The loop starts from its settled state at tt, and mismatch moves it by up to
* about 1 % of duty. In 30 seeds of the divider alone every sample lay within
* 0.1 % of its duty at 130 ns after 60 ns, where a start from sleep takes
* about 100 ns.
.ic v(xlodiv.ctl)=1.07 v(xlodiv.zero)=1.07 v(xlodiv.amp1)=1.18 v(xlodiv.avg1)={vdd/2} v(xlodiv.avg)={vdd/2}

.control
set num_threads=1
save all
tran 2p 69.28406n 0 10p
rusage time

* DIVIDER STATE
* Every node of the divider at the last time point, for the second part's
* .ic. The bench's script puts the node list in place of STATE_NODES.
foreach node STATE_NODES
  let value = v({$node})
  let last = length(value) - 1
  let final = value[last]
  echo "state $node = $&final"
end

set wr_singlescale
set wr_vecnames
wrdata lo_settle_wave.txt v(xlodiv.clk_in) v(lo_en) v(vdd)
.endc
.end
