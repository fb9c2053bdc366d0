gm/ID characterisation sweep of DEVICE at CORNER
.lib cornerMOSlv.lib CORNER
.param length=0.13u
vg g 0 0
vd d 0 0
vb b 0 0
xm1 d g 0 b DEVICE w=5u l={length} ng=1 m=1

.control
set num_threads=1
set wr_singlescale
* five significant digits keep the tables small and quick to read
set numdgt=4
set appendwrite
foreach celsius -40 27 125
  foreach channel 0.13u 0.18u 0.26u 0.36u 0.5u 0.72u 1.0u 1.5u 2.0u 3.0u
    alterparam length = $channel
    reset
    * the temperature does not survive a reset, so it is set after every one
    option temp = $celsius
    * a reset drops the save list, so it is given again after every one
    save @n.xm1.nDEVICE[ids] @n.xm1.nDEVICE[gm] @n.xm1.nDEVICE[gds] @n.xm1.nDEVICE[gmb] @n.xm1.nDEVICE[cgg] @n.xm1.nDEVICE[cgs] @n.xm1.nDEVICE[cgd] @n.xm1.nDEVICE[cdd] @n.xm1.nDEVICE[cgsol] @n.xm1.nDEVICE[cgdol] @n.xm1.nDEVICE[cjd] @n.xm1.nDEVICE[vth] @n.xm1.nDEVICE[sid] @n.xm1.nDEVICE[sfl] @n.xm1.nDEVICE[vdss]
    foreach body BODY
      alter vb dc = $body
      dc vg 0 SIGN1.32 SIGN0.02 vd 0 SIGN1.32 SIGN0.04
      * the model reports intrinsic capacitances, so overlaps and the drain junction are added
      let cggt = @n.xm1.nDEVICE[cgg] + @n.xm1.nDEVICE[cgsol] + @n.xm1.nDEVICE[cgdol]
      let cgst = @n.xm1.nDEVICE[cgs] + @n.xm1.nDEVICE[cgsol]
      let cgdt = @n.xm1.nDEVICE[cgd] + @n.xm1.nDEVICE[cgdol]
      let cddt = @n.xm1.nDEVICE[cdd] + @n.xm1.nDEVICE[cgdol] + @n.xm1.nDEVICE[cjd]
      wrdata sweep.txt @n.xm1.nDEVICE[ids] @n.xm1.nDEVICE[gm] @n.xm1.nDEVICE[gds] @n.xm1.nDEVICE[gmb] cggt cgst cgdt cddt @n.xm1.nDEVICE[vth] @n.xm1.nDEVICE[sid] @n.xm1.nDEVICE[sfl] @n.xm1.nDEVICE[vdss]
      destroy all
    end
    echo progress DEVICE CORNER $celsius C $channel
  end
end
quit
.endc
.end
