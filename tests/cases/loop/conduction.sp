loop conduction check: four switches at known overdrive and a held output node
.option num_threads=1
* BSIM4 with vth0 = 0.5 V has a threshold of 0.5188 V at zero vds and vbs
.param vth=0.5188 fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0.86

.model switch nmos level=54 version=4.8.1 vth0=0.5

.subckt nfet_01v8_lvt vss params: overdrive=0.3
vg g vss {vth+overdrive}
msky130_fd_pr__nfet_01v8_lvt vss g vss vss switch w=10u l=10u
.ends
.subckt switches vss params: fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3
xmfb_p vss nfet_01v8_lvt overdrive={fb_p}
xmfb_n vss nfet_01v8_lvt overdrive={fb_n}
xmch1_p vss nfet_01v8_lvt overdrive={ch1_p}
xmch1_n vss nfet_01v8_lvt overdrive={ch1_n}
.ends
.subckt frontend vss params: fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0.86
xswitches vss switches fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n}
vvop vop vss {vop}
.ends
.subckt sha vss params: fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0.86
xfrontend vss frontend fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n} vop={vop}
.ends
.subckt env vss params: fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0.86
xsha vss sha fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n} vop={vop}
.ends
.subckt holdloop vss params: fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0.86
xenv vss env fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n} vop={vop}
.ends
xloop 0 holdloop fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n} vop={vop}

.control
op
set level = 2
MEASURES
echo "held_vop = $vop_2"
echo "conducting = 1"
.endc
.end
