# Start-up pull-up had no valid model at ss

The start-up pull-up was first drawn as a pfet_01v8 of 0.42/20 um to keep its current small. At the ss corner ngspice stopped with "Fatal: Pclm is not positive" for that device, because the kit's bin for that size gives a negative Pclm there. The device is now 0.42/8 um, which every corner accepts, and it still sources well under 1 uA.
