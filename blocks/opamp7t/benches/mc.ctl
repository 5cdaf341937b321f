* opamp7t_tb-mc: @N@ copies of the follower in one netlist; the mismatch
* library draws each copy's devices independently (fixed seed), so one op
* point gives @N@ offsets: v(out_k) - v(inp).
.control
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
let os = vector(@N@)
@COLLECT@
let m = mean(os)
let s = sqrt(mean((os-m)^2)*@N@/(@N@-1))
echo offset_mean_v $&m > results.txt
echo offset_sigma_v $&s >> results.txt
echo * offsets (V), one per copy > mc.dat
let k = 0
while k < @N@
  let x = os[k]
  echo $&x >> mc.dat
  let k = k + 1
end
echo adpole_done > done.flag
.endc
