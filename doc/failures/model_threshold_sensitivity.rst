The model's lvt spread held by a typed-in scale
===============================================

Seen: the model's yield on commit 2535518 drew every lvt source's spread from the kit's coefficient,
the source's area and its gm/ID from the sources run, and then scaled the group by 0.706 so that
output B against A matched the 0.144 % of 100 breakdown samples. The resistors and PNPs had scales
of their own (0.937 and 1.090), and the amplifier's offset was typed in from its bench. The cause of
the lvt scale was not found.

Cause: the kit draws a device's mismatch into its delvto, and a shift of delvto does not move the
current as a shift of the gate does. On a core source at tt (the model bench on the circuit of
commit 1d0c4e0), 1 mV on both strips' delvto moves the current by 0.339 %, against 0.480 % for 1 mV
on vg (0.71 of it). In a scratch deck, one strip with its drain held gives 0.341 against 0.477 %,
although the operating point's vth moves by exactly 1 mV.
The kit's BSIM4 cards use the threshold in more terms than VGS - VTH, and we did not trace which one
makes the difference. The drain strip of each stack carries 0.70 of the stack's sensitivity and the
source strip 0.27.

Fix: the sources run holds a copy of the sources block and of the outputs block for each strip
position, with 1 mV added to that strip's delvto in every source, and reads each source's drain
current against the unshifted block. The amplifier run holds a copy of the amplifier for each of its
transistors, with 0.1 mV on that device. Each device is drawn with the kit's own delvto expression
at its W, L and mult. Every scale and typed-in figure is gone. At tt the model now gives output B
against A 0.138 % (1 sigma) at code 64, and the breakdown bench gave 0.126 % over 100 samples on
commit 1d0c4e0. The amplifier's offset comes to 66 uV, and its bench gave 64 uV.

A first version read each copy's offset where its output current, swept against the input
difference, crossed zero. The current saturates within 0.5 mV (0.36 S at the centre), so linear
interpolation between sweep points put the copies' offsets off by up to 2.5 uV, a quarter of a load
device's effect. A transresistance of 100 kohm from the output current back to the inputs now
finds each offset in one operating point.
