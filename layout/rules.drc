# ----------------------------------------------------------------------------
# rules.drc  latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------

# input and report from -rd
source($input)
report("liatrio layout rules", $report) if $report
flat
verbose(false)

# one count line per rule
def result(name, errors)
  errors.output(name) if $report
  puts "#{name} #{errors.count}"
end

# ---------------------------------------------------------------- layers
activ  = input(1, 0)
psd    = input(14, 0)
nwell  = input(31, 0)
metal1 = input(8, 0)
metal2 = input(10, 0)
metal3 = input(30, 0)
metal4 = input(50, 0)
metal5 = input(67, 0)
top2   = input(134, 0)

# ---------------------------------------------------------------- LU.b
# The tie grows by 20 um with bevelled corners, which reach 1.7 um past the
# true circle on a diagonal, so a corner case can pass by that much.
nplus = activ.not(psd).not(nwell)
tie   = activ.and(psd).not(nwell)
result("LU.b", nplus.not(tie.sized(20.0, octagon_limit)))

# ---------------------------------------------------------------- wide metal
# The wide part is what survives a shrink by half the width, so a line
# exactly at the width is not wide.
def wide_space(metal, width, run, space)
  wide  = metal.sized(-width / 2.0).sized(width / 2.0).and(metal)
  edges = wide.edges.and(metal.edges)
  edges.separation(metal.edges, space, projection, projecting > run)
end

result("M1.wide",   wide_space(metal1, 0.30, 1.0, 0.22))
[[metal2, "M2"], [metal3, "M3"], [metal4, "M4"], [metal5, "M5"]].each do |metal, name|
  result("#{name}.wide", wide_space(metal, 0.39, 1.0, 0.24))
end
[[metal1, "M1"], [metal2, "M2"], [metal3, "M3"], [metal4, "M4"], [metal5, "M5"]].each do |metal, name|
  result("#{name}.wide10", wide_space(metal, 10.0, 10.0, 0.6))
end
result("TM2.wide", wide_space(top2, 5.0, 50.0, 5.0))

# closing line for rules.tcl
puts "rules checked"
