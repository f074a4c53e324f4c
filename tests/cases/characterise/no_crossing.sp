no crossing: the output never reaches its mark, as the characteriser measures it
v1 a 0 pwl(0 0 1n 1)
r1 a y 1k
c1 y 0 1p
.control
tran 10p 2n
meas tran m_delay0 trig v(a) val=0.5 rise=1 targ v(y) val=2 rise=1
meas tran m_low0 when v(y)=0.2 rise=1
let delay0 = m_delay0
let low0 = m_low0
print delay0 low0
echo "characterise finished"
.endc
.end
