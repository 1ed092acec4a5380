# lvtn.9 on a placement of osa cells among kit cells
#
# klayout -b -r drc/lvtn9.drc -rd input=PLACED.gds -rd report=lvtn9.lyrdb
#
# Neither Magic's deck nor sky130A_mr.drc checks lvtn against the hvtp that
# every hd kit cell draws to its side edges, so this deck stands in for that
# one rule, written as in the kit's sky130A.lydrc.

# Refuse a missing input or report path
$input.to_s.empty? and raise "lvtn9: no input; pass -rd input=FILE.gds"
$report.to_s.empty? and raise "lvtn9: no report; pass -rd report=FILE.lyrdb"
File.file?($input) or raise "lvtn9: no file #{$input}"

# KLayout would save a relative report path from the input's folder
source($input)
report("lvtn.9 on #{File.basename($input)}", File.expand_path($report))

lvtn = polygons(125, 44)
hvtp = polygons(78, 44)

# A placement without both layers has nothing this rule can judge
lvtn.is_empty? and raise "lvtn9: #{$input} has no lvtn (125/44)"
hvtp.is_empty? and raise "lvtn9: #{$input} has no hvtp (78/44)"

# separation passes shapes that overlap, so an overlap counts as zero spacing
spacing = lvtn.separation(hvtp, 0.38, euclidian)
overlap = lvtn.and(hvtp)
spacing.output("lvtn.9", "lvtn.9 : min. lvtn spacing hvtp : 0.38um")
overlap.output("lvtn.9", "lvtn.9 : lvtn overlaps hvtp")

errors = spacing.count + overlap.count
puts "lvtn9: #{File.basename($input)}: #{lvtn.count} lvtn, #{hvtp.count} hvtp, #{errors} lvtn.9 errors"
errors == 0 or raise "lvtn9: #{errors} lvtn.9 errors in #{$input}; see #{$report}"
