emitter model i-v at -40, 25 and 125 c

.include amled.spice

xled anode 0 amled
vsweep anode 0 dc 0

.control
set noaskquit
compose reverse values 5.9 6.0 6.1 6.5 7.0
foreach temp -40 25 125
  option temp=$temp
  if $temp < 0
    let magnitude = -$temp
    set tag = m{$&magnitude}
  else
    set tag = $temp
  end

  let index = 0
  foreach label 5p9 6p0 6p1 6p5 7p0
    let volts = -reverse[index]
    alter vsweep dc = $&volts
    op
    let current = i(vsweep)
    echo "i_{$tag}_{$label} = $&current"
    let index = index + 1
  end

  alter vsweep dc = 0.7
  op
  let current = -i(vsweep)
  echo "ifwd_{$tag}_0p7 = $&current"
end
.endc
.end
