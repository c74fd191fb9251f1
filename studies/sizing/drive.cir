* differential tone, with an ac value for .noise
vrfp rfp rfp0 dc 0 ac 0.5 sin(0 {amp/2} {fin})
vrfn rfn rfn0 dc 0 ac -0.5 sin(0 {-amp/2} {fin})

* amplitude modulation of the tone by seven odd multiples of 100 kHz, off while am = 0;
* the square law puts its products on even multiples, clear of every tone
.param am=0 fam=100k
brfp rfp0 0 v={am/2}*(sin(6.283185307179586*{fam}*time)+sin(6.283185307179586*3*{fam}*time)
+ +sin(6.283185307179586*5*{fam}*time)+sin(6.283185307179586*7*{fam}*time)+sin(6.283185307179586*9*{fam}*time)
+ +sin(6.283185307179586*11*{fam}*time)+sin(6.283185307179586*13*{fam}*time))*sin(6.283185307179586*{fin}*time)
ermn rfn0 0 rfp0 0 -1
