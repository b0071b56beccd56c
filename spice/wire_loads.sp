* Estimated wire loads
cwire_n1 n1 vss 50f
cwire_out out vss 100f
cwire_stagep stagep vss 15f
cwire_stagen stagen vss 15f
cwire_intp intp vss 30f
cwire_intn intn vss 30f
cwire_pbias pbias vss 200f
cwire_vsw vsw vss 100f
