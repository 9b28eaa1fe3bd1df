VINTAR squarer/divider law over the reachable current grid
.include ip/vintar_sqdiv.spice
.include ip/vintar_sqaux.spice

* supplies, rail feed and the stand-in for the averager's VQL follower, two VBE of the three
Vdd vdd 0 {vdd}
Iqh vdd vqh 6u
Bql vql 0 v = v(vqh)*2/3
Vsq sq 0 0.9

* inputs: Ip and In sourced into the core, each loop's Iden sunk from it
Iip vdd ip 1u
Iin vdd in 1u
Idp idp 0 1u
Idn idn 0 1u
Iirb vdd irb {1u/21}
Xdut 0 ip in idp idn sq vqh vql ap an lk v1 vintar_sqdiv
Xaux vdd 0 sq ip in ap an lk v1 idp idn vqh vql irb vintar_sqaux

.control
set noaskquit
let worst = 0
foreach iden 1e-6 2e-6 5e-6 10e-6 20e-6
  alter Idp dc = $iden
  alter Idn dc = $iden
  let irb = $iden / 21
  alter Iirb dc = $&irb
  foreach ip 1e-6 2e-6 3e-6 6e-6 10e-6 20e-6 30e-6 40e-6 60e-6
    foreach in 1e-6 3e-6 10e-6 30e-6
      let lim = 3 * $iden
      let ideal = ($ip * $ip + $in * $in) / $iden
      if ($ip <= lim) & ($in <= lim) & (ideal <= 90e-6)
        alter Iip dc = $ip
        alter Iin dc = $in
        op
        let err = 100 * (-i(Vsq) / ideal - 1)
        echo "law_err_pct = $&err"
        echo "point iden=$iden ip=$ip in=$in vip=$&v(ip) vc=$&v(idp)"
        destroy all
      end
    end
  end
end
.endc
.end
