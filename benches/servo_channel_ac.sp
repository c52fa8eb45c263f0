okefa whole channel in servo mode: its response at the code that its transient found
.include lib/channel_servo.inc
.param static_on=1 static_code={servo_code} static_replica=0 drive_ac=0 drive_mean=0 en_low={vdd}
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)

.control
ac dec 100 1k 8meg
write servo_ac.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
