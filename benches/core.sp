VINTAR squarer/divider law over the reachable current grid
.include ip/vintar_sqdiv.spice

* supplies and bias
Vdd vdd 0 {vdd}
Ibs vdd ibs 2u
Vsq sq 0 0.9

* inputs: Ip, In and each loop's Iden sourced from the bench
Iip vdd ip 1u
Iin vdd in 1u
Idp vdd idp 1u
Idn vdd idn 1u
Xdut 0 ip in idp idn sq ibs vintar_sqdiv

.control
set noaskquit
let worst = 0
foreach iden 1e-6 2e-6 5e-6 10e-6 20e-6
  alter Idp dc = $iden
  alter Idn dc = $iden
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
        echo "point iden=$iden ip=$ip in=$in vip=$&v(ip) vsq_in=$&v(xdut.cp)"
        destroy all
      end
    end
  end
end
.endc
.end
