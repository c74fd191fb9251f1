* differential tone
vrfp rfp 0 dc 0 sin(0 {amp/2} {fin})
vrfn rfn 0 dc 0 sin(0 {-amp/2} {fin})
