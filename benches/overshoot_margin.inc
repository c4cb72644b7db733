* PHASE MARGIN FROM OVERSHOOT
* Control lines that read each fractional overshoot in the vector overshoot as a second-order
* loop, into the vector margin in degrees. An overshoot below 1e-4 is read as critical damping,
* so such a margin is a lower bound of 76 degrees.
let clamped = overshoot + (1e-4 - overshoot)*(overshoot lt 1e-4)
let zeta = -ln(clamped)/sqrt(pi^2 + ln(clamped)^2)
let zeta = zeta + (1 - zeta)*(clamped le 1e-4)
let margin = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
