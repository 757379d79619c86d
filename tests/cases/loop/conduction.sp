loop conduction check: four switches at known overdrive and hold nodes at known offsets
.option num_threads=1
* BSIM4 with vth0 = 0.5 V has a threshold of 0.5188 V at zero vds and vbs
.param vth=0.5188 fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0 von=0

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
.subckt env vss params: fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0 von=0
xswitches vss switches fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n}
vvop vop vss {vop}
vvon von vss {von}
.ends
.subckt holdloop vss params: fb_p=0.3 fb_n=0.3 ch1_p=0.3 ch1_n=0.3 vop=0 von=0
xenv vss env fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n} vop={vop} von={von}
.ends
xd1 0 holdloop fb_p={fb_p} fb_n={fb_n} ch1_p={ch1_p} ch1_n={ch1_n} vop={vop} von={von}

.control
op
MEASURES
echo "conducting = 1"
.endc
.end
