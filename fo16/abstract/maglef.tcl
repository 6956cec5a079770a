# Abstract views for Magic, read back from the LEF
set build $::env(FO16_BUILD)
file mkdir $build/maglef
foreach cell $::env(FO16_CELLS) {
    lef read $build/lef/$cell.lef
    load $cell
    save $build/maglef/$cell.mag
}
puts "maglef: done"
quit -noprompt
