channel insertion loss of lane 2 at 8 GHz, every end matched, pads excluded
.include $ROOT/build/channel/channel.sp

vs src 0 dc 0 ac 1
rs src n2 50
rn1 n1 0 50
rn3 n3 0 50
rn4 n4 0 50
rf1 f1 0 50
rf2 f2 0 50
rf3 f3 0 50
rf4 f4 0 50
xch n1 n2 n3 n4 f1 f2 f3 f4 channel

.control
ac lin 1 8e9 8e9
* launched power that reaches the four far-end loads; 2 v(f) is s21 for a 1 V open-circuit source
let delivered = 4 * (mag(v(f1))^2 + mag(v(f2))^2 + mag(v(f3))^2 + mag(v(f4))^2)
let loss = -10 * log10(delivered)
let direct = -20 * log10(2 * mag(v(f2)))
echo "loss_db = $&loss"
echo "direct_loss_db = $&direct"
.endc
.end
