noise shares: output noise of every device, high range
.include benches/rig.inc
* the termination is the receiver's, so its noise is left out
xload out vterm load noisy=0

iph cath junction dc 0 ac 1
vrange range_drive 0 0
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* A summary every point makes .noise keep each device's output density.
* wrdata all writes the frequency once more as a vector.
noise v(out) iph dec 40 1e3 300e6 1
setplot noise1
wrdata noise_devices.txt all

save v(out)
ac dec 40 1e6 1e8
wrdata zt_noise.txt v(out)
.endc
.end
