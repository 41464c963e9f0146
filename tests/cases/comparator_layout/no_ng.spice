.subckt comparator clock vref sense decision VIN VSS
XMreference dp vref tail VSS sg13_lv_nmos w=16u l=0.3u m=1
XMsense dn sense tail VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ends
