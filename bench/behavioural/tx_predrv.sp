* tx_predrv, behavioural: gates follow d through leg enables
.subckt tx_predrv d zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0 gpb gp5 gp4 gp3 gp2 gp1 gp0 gnb gn5 gn4 gn3 gn2 gn1 gn0 vdd vss
Ain [d] [dd] beh_in
Ainv dd db beh_inv
Aout [db db] [gpb gnb] beh_out
Rgp5 gpb gp5 1
Rgp4 gpb gp4 1
Rgp3 gpb gp3 1
Rgp2 gpb gp2 1
Rgp1 gpb gp1 1
Rgp0 gpb gp0 1
Rgn5 gnb gn5 1
Rgn4 gnb gn4 1
Rgn3 gnb gn3 1
Rgn2 gnb gn2 1
Rgn1 gnb gn1 1
Rgn0 gnb gn0 1
.ends
