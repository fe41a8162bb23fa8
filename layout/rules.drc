{ "gds" => $gds, "top" => $top, "report" => $report }.each do |name, value|
  raise "missing -rd #{name}=..." if value.to_s.empty?
end
raise "missing input: #{$gds}" unless File.file?($gds)

threads(1)
flat
source($gds, $top)
report("LU.b and wide-line spacing of #{$top}", $report)

# kit layers
activ = input(1, 0)
nsd_drawing = input(7, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)
pwell_drawing = input(46, 0)
pwell_block = input(46, 21)
ind = input(27, 0)
metals = {
  "M1" => input(8, 0), "M2" => input(10, 0), "M3" => input(30, 0),
  "M4" => input(50, 0), "M5" => input(67, 0)
}
topmetal2 = input(134, 0)

# an empty cell is no pass: the layers were not read
checked = [activ, topmetal2] + metals.values
raise "cell #{$top} has no shapes on Activ, Metal1 to Metal5 or TopMetal2" if checked.all?(&:is_empty?)

# derived layers of the layout rules
chip = extent
pwell = chip.not(nwell.or(pwell_block)).or(pwell_drawing)
nsd = chip.not(psd.or(nsd_block)).or(nsd_drawing)
n_activ = activ.and(nsd)
substrate_tie = activ.and(psd).and(pwell)

# LU.b
# Flag every portion beyond the limit, as the rule reads. The kit's own deck flags an N+ area
# only when no part of it comes near a tie, so it passes long areas that this check fails.
lu_b = 20.0
tie_reach = substrate_tie.sized(lu_b.um, octagon_limit)
n_activ.and(pwell).not(tie_reach).merged
  .output("LU.b", "max. space from any portion of N+Activ inside PWell to a pSD-PWell tie: #{lu_b} um")

# wide-line spacing
# Check without shielding: a wide line's edge shields itself in the copy that holds only the
# wide lines, so the shielded check misses the gap between two wide lines.
wide_spacing = lambda do |name, layer, metal, space, width, run, exempt = nil|
  wide = (exempt ? metal.not(exempt) : metal).sized(-width.um / 2).sized(width.um / 2)
  pairs = metal.sep(wide, space.um, projection_limits(run.um + 0.001.um, nil), transparent)
  pairs.polygons(0).merged.output(name, "#{layer}: min. space #{space} um beside a line wider " \
                                        "than #{width} um over a parallel run above #{run} um")
end

spacing_rules = [
  ["M1.e", 1, 0.22, 0.3, 1.0], ["M1.f", 1, 0.60, 10.0, 10.0],
  ["M2.e", 2, 0.24, 0.39, 1.0], ["M2.f", 2, 0.60, 10.0, 10.0],
  ["M3.e", 3, 0.24, 0.39, 1.0], ["M3.f", 3, 0.60, 10.0, 10.0],
  ["M4.e", 4, 0.24, 0.39, 1.0], ["M4.f", 4, 0.60, 10.0, 10.0],
  ["M5.e", 5, 0.24, 0.39, 1.0], ["M5.f", 5, 0.60, 10.0, 10.0]
]
spacing_rules.each do |name, level, space, width, run|
  wide_spacing.call(name, "Metal#{level}", metals["M#{level}"], space, width, run)
end

# wide lines inside IND are exempt
wide_spacing.call("TM2.bR", "TopMetal2", topmetal2, 5.0, 5.0, 50.0, ind)
