* PRBS7 (x^7+x^6+1) at 500 ps a bit, CML levels, 40 ps edges
vprbs_p prbs_src_p 0 pwl(
+ 0n {vdd-0.3} 0.5n {vdd-0.3} 0.54n {vdd-0.3} 1n {vdd-0.3} 1.04n {vdd-0.3} 1.5n {vdd-0.3} 1.54n {vdd-0.3} 2n {vdd-0.3}
+ 2.04n {vdd-0.3} 2.5n {vdd-0.3} 2.54n {vdd-0.3} 3n {vdd-0.3} 3.04n {vdd} 3.5n {vdd} 3.54n {vdd-0.3} 4n {vdd-0.3}
+ 4.04n {vdd-0.3} 4.5n {vdd-0.3} 4.54n {vdd-0.3} 5n {vdd-0.3} 5.04n {vdd-0.3} 5.5n {vdd-0.3} 5.54n {vdd-0.3} 6n {vdd-0.3}
+ 6.04n {vdd} 6.5n {vdd} 6.54n {vdd} 7n {vdd} 7.04n {vdd-0.3} 7.5n {vdd-0.3} 7.54n {vdd-0.3} 8n {vdd-0.3}
+ 8.04n {vdd-0.3} 8.5n {vdd-0.3} 8.54n {vdd-0.3} 9n {vdd-0.3} 9.04n {vdd} 9.5n {vdd} 9.54n {vdd-0.3} 10n {vdd-0.3}
+ 10.04n {vdd} 10.5n {vdd} 10.54n {vdd-0.3} 11n {vdd-0.3} 11.04n {vdd-0.3} 11.5n {vdd-0.3} 11.54n {vdd-0.3} 12n {vdd-0.3}
+ 12.04n {vdd} 12.5n {vdd} 12.54n {vdd} 13n {vdd} 13.04n {vdd} 13.5n {vdd} 13.54n {vdd} 14n {vdd}
+ 14.04n {vdd-0.3} 14.5n {vdd-0.3} 14.54n {vdd-0.3} 15n {vdd-0.3} 15.04n {vdd} 15.5n {vdd} 15.54n {vdd-0.3} 16n {vdd-0.3}
+ 16.04n {vdd-0.3} 16.5n {vdd-0.3} 16.54n {vdd-0.3} 17n {vdd-0.3} 17.04n {vdd} 17.5n {vdd} 17.54n {vdd-0.3} 18n {vdd-0.3}
+ 18.04n {vdd} 18.5n {vdd} 18.54n {vdd} 19n {vdd} 19.04n {vdd-0.3} 19.5n {vdd-0.3} 19.54n {vdd-0.3} 20n {vdd-0.3}
+ 20.04n {vdd} 20.5n {vdd} 20.54n {vdd} 21n {vdd} 21.04n {vdd} 21.5n {vdd} 21.54n {vdd-0.3} 22n {vdd-0.3}
+ 22.04n {vdd} 22.5n {vdd} 22.54n {vdd-0.3} 23n {vdd-0.3} 23.04n {vdd} 23.5n {vdd} 23.54n {vdd-0.3} 24n {vdd-0.3}
+ 24.04n {vdd-0.3} 24.5n {vdd-0.3} 24.54n {vdd} 25n {vdd} 25.04n {vdd} 25.5n {vdd} 25.54n {vdd} 26n {vdd}
+ 26.04n {vdd} 26.5n {vdd} 26.54n {vdd} 27n {vdd} 27.04n {vdd-0.3} 27.5n {vdd-0.3} 27.54n {vdd} 28n {vdd}
+ 28.04n {vdd-0.3} 28.5n {vdd-0.3} 28.54n {vdd-0.3} 29n {vdd-0.3} 29.04n {vdd-0.3} 29.5n {vdd-0.3} 29.54n {vdd-0.3} 30n {vdd-0.3}
+ 30.04n {vdd} 30.5n {vdd} 30.54n {vdd} 31n {vdd} 31.04n {vdd} 31.5n {vdd} 31.54n {vdd-0.3} 32n {vdd-0.3}
+ 32.04n {vdd-0.3} 32.5n {vdd-0.3} 32.54n {vdd-0.3} 33n {vdd-0.3} 33.04n {vdd} 33.5n {vdd} 33.54n {vdd-0.3} 34n {vdd-0.3}
+ 34.04n {vdd-0.3} 34.5n {vdd-0.3} 34.54n {vdd} 35n {vdd} 35.04n {vdd-0.3} 35.5n {vdd-0.3} 35.54n {vdd-0.3} 36n {vdd-0.3}
+ 36.04n {vdd} 36.5n {vdd} 36.54n {vdd} 37n {vdd} 37.04n {vdd-0.3} 37.5n {vdd-0.3} 37.54n {vdd} 38n {vdd}
+ 38.04n {vdd} 38.5n {vdd} 38.54n {vdd-0.3} 39n {vdd-0.3} 39.04n {vdd} 39.5n {vdd} 39.54n {vdd-0.3} 40n {vdd-0.3}
+ 40.04n {vdd} 40.5n {vdd} 40.54n {vdd} 41n {vdd} 41.04n {vdd-0.3} 41.5n {vdd-0.3} 41.54n {vdd} 42n {vdd}
+ 42.04n {vdd} 42.5n {vdd} 42.54n {vdd} 43n {vdd} 43.04n {vdd} 43.5n {vdd} 43.54n {vdd-0.3} 44n {vdd-0.3}
+ 44.04n {vdd} 44.5n {vdd} 44.54n {vdd} 45n {vdd} 45.04n {vdd-0.3} 45.5n {vdd-0.3} 45.54n {vdd-0.3} 46n {vdd-0.3}
+ 46.04n {vdd-0.3} 46.5n {vdd-0.3} 46.54n {vdd} 47n {vdd} 47.04n {vdd} 47.5n {vdd} 47.54n {vdd-0.3} 48n {vdd-0.3}
+ 48.04n {vdd} 48.5n {vdd} 48.54n {vdd-0.3} 49n {vdd-0.3} 49.04n {vdd-0.3} 49.5n {vdd-0.3} 49.54n {vdd} 50n {vdd}
+ 50.04n {vdd-0.3} 50.5n {vdd-0.3} 50.54n {vdd} 51n {vdd} 51.04n {vdd} 51.5n {vdd} 51.54n {vdd} 52n {vdd}
+ 52.04n {vdd-0.3} 52.5n {vdd-0.3} 52.54n {vdd} 53n {vdd} 53.04n {vdd} 53.5n {vdd} 53.54n {vdd} 54n {vdd}
+ 54.04n {vdd-0.3} 54.5n {vdd-0.3} 54.54n {vdd-0.3} 55n {vdd-0.3} 55.04n {vdd} 55.5n {vdd} 55.54n {vdd} 56n {vdd}
+ 56.04n {vdd-0.3} 56.5n {vdd-0.3} 56.54n {vdd-0.3} 57n {vdd-0.3} 57.04n {vdd} 57.5n {vdd} 57.54n {vdd-0.3} 58n {vdd-0.3}
+ 58.04n {vdd} 58.5n {vdd} 58.54n {vdd-0.3} 59n {vdd-0.3} 59.04n {vdd} 59.5n {vdd} 59.54n {vdd-0.3} 60n {vdd-0.3}
+ 60.04n {vdd} 60.5n {vdd} 60.54n {vdd} 61n {vdd} 61.04n {vdd} 61.5n {vdd} 61.54n {vdd} 62n {vdd}
+ 62.04n {vdd} 62.5n {vdd} 62.54n {vdd} 63n {vdd} 63.04n {vdd} 63.5n {vdd} 63.54n {vdd-0.3} 64n {vdd-0.3}
+ 64.04n {vdd-0.3} 64.5n {vdd-0.3} 64.54n {vdd-0.3} 65n {vdd-0.3} 65.04n {vdd-0.3} 65.5n {vdd-0.3} 65.54n {vdd-0.3} 66n {vdd-0.3}
+ 66.04n {vdd-0.3} 66.5n {vdd-0.3} 66.54n {vdd} 67n {vdd} 67.04n {vdd-0.3} 67.5n {vdd-0.3} 67.54n {vdd-0.3} 68n {vdd-0.3}
+ 68.04n {vdd-0.3} 68.5n {vdd-0.3} 68.54n {vdd-0.3} 69n {vdd-0.3} 69.04n {vdd-0.3} 69.5n {vdd-0.3} 69.54n {vdd} 70n {vdd}
+ 70.04n {vdd} 70.5n {vdd} 70.54n {vdd-0.3} 71n {vdd-0.3} 71.04n {vdd-0.3} 71.5n {vdd-0.3} 71.54n {vdd-0.3} 72n {vdd-0.3}
+ 72.04n {vdd-0.3} 72.5n {vdd-0.3} 72.54n {vdd} 73n {vdd} 73.04n {vdd-0.3} 73.5n {vdd-0.3} 73.54n {vdd} 74n {vdd}
+ 74.04n {vdd-0.3} 74.5n {vdd-0.3} 74.54n {vdd-0.3} 75n {vdd-0.3} 75.04n {vdd-0.3} 75.5n {vdd-0.3} 75.54n {vdd} 76n {vdd}
+ 76.04n {vdd} 76.5n {vdd} 76.54n {vdd} 77n {vdd} 77.04n {vdd} 77.5n {vdd} 77.54n {vdd-0.3} 78n {vdd-0.3}
+ 78.04n {vdd-0.3} 78.5n {vdd-0.3} 78.54n {vdd} 79n {vdd} 79.04n {vdd-0.3} 79.5n {vdd-0.3} 79.54n {vdd-0.3} 80n {vdd-0.3}
+ 80.04n {vdd-0.3} 80.5n {vdd-0.3} 80.54n {vdd} 81n {vdd} 81.04n {vdd-0.3} 81.5n {vdd-0.3} 81.54n {vdd} 82n {vdd}
+ 82.04n {vdd} 82.5n {vdd} 82.54n {vdd-0.3} 83n {vdd-0.3} 83.04n {vdd-0.3} 83.5n {vdd-0.3} 83.54n {vdd} 84n {vdd}
+ 84.04n {vdd} 84.5n {vdd} 84.54n {vdd} 85n {vdd} 85.04n {vdd-0.3} 85.5n {vdd-0.3} 85.54n {vdd} 86n {vdd}
+ 86.04n {vdd-0.3} 86.5n {vdd-0.3} 86.54n {vdd} 87n {vdd} 87.04n {vdd-0.3} 87.5n {vdd-0.3} 87.54n {vdd-0.3} 88n {vdd-0.3}
+ 88.04n {vdd} 88.5n {vdd} 88.54n {vdd} 89n {vdd} 89.04n {vdd} 89.5n {vdd} 89.54n {vdd} 90n {vdd}
+ 90.04n {vdd} 90.5n {vdd} 90.54n {vdd-0.3} 91n {vdd-0.3} 91.04n {vdd} 91.5n {vdd} 91.54n {vdd-0.3} 92n {vdd-0.3}
+ 92.04n {vdd-0.3} 92.5n {vdd-0.3} 92.54n {vdd-0.3} 93n {vdd-0.3} 93.04n {vdd-0.3} 93.5n {vdd-0.3} 93.54n {vdd} 94n {vdd}
+ 94.04n {vdd} 94.5n {vdd} 94.54n {vdd} 95n {vdd} 95.04n {vdd-0.3} 95.5n {vdd-0.3} 95.54n {vdd-0.3} 96n {vdd-0.3}
+ 96.04n {vdd-0.3} 96.5n {vdd-0.3} 96.54n {vdd} 97n {vdd} 97.04n {vdd-0.3} 97.5n {vdd-0.3} 97.54n {vdd-0.3} 98n {vdd-0.3}
+ 98.04n {vdd} 98.5n {vdd} 98.54n {vdd-0.3} 99n {vdd-0.3} 99.04n {vdd-0.3} 99.5n {vdd-0.3} 99.54n {vdd} 100n {vdd}
+ ) td={data_delay}
vprbs_n prbs_src_n 0 pwl(
+ 0n {vdd} 0.5n {vdd} 0.54n {vdd} 1n {vdd} 1.04n {vdd} 1.5n {vdd} 1.54n {vdd} 2n {vdd}
+ 2.04n {vdd} 2.5n {vdd} 2.54n {vdd} 3n {vdd} 3.04n {vdd-0.3} 3.5n {vdd-0.3} 3.54n {vdd} 4n {vdd}
+ 4.04n {vdd} 4.5n {vdd} 4.54n {vdd} 5n {vdd} 5.04n {vdd} 5.5n {vdd} 5.54n {vdd} 6n {vdd}
+ 6.04n {vdd-0.3} 6.5n {vdd-0.3} 6.54n {vdd-0.3} 7n {vdd-0.3} 7.04n {vdd} 7.5n {vdd} 7.54n {vdd} 8n {vdd}
+ 8.04n {vdd} 8.5n {vdd} 8.54n {vdd} 9n {vdd} 9.04n {vdd-0.3} 9.5n {vdd-0.3} 9.54n {vdd} 10n {vdd}
+ 10.04n {vdd-0.3} 10.5n {vdd-0.3} 10.54n {vdd} 11n {vdd} 11.04n {vdd} 11.5n {vdd} 11.54n {vdd} 12n {vdd}
+ 12.04n {vdd-0.3} 12.5n {vdd-0.3} 12.54n {vdd-0.3} 13n {vdd-0.3} 13.04n {vdd-0.3} 13.5n {vdd-0.3} 13.54n {vdd-0.3} 14n {vdd-0.3}
+ 14.04n {vdd} 14.5n {vdd} 14.54n {vdd} 15n {vdd} 15.04n {vdd-0.3} 15.5n {vdd-0.3} 15.54n {vdd} 16n {vdd}
+ 16.04n {vdd} 16.5n {vdd} 16.54n {vdd} 17n {vdd} 17.04n {vdd-0.3} 17.5n {vdd-0.3} 17.54n {vdd} 18n {vdd}
+ 18.04n {vdd-0.3} 18.5n {vdd-0.3} 18.54n {vdd-0.3} 19n {vdd-0.3} 19.04n {vdd} 19.5n {vdd} 19.54n {vdd} 20n {vdd}
+ 20.04n {vdd-0.3} 20.5n {vdd-0.3} 20.54n {vdd-0.3} 21n {vdd-0.3} 21.04n {vdd-0.3} 21.5n {vdd-0.3} 21.54n {vdd} 22n {vdd}
+ 22.04n {vdd-0.3} 22.5n {vdd-0.3} 22.54n {vdd} 23n {vdd} 23.04n {vdd-0.3} 23.5n {vdd-0.3} 23.54n {vdd} 24n {vdd}
+ 24.04n {vdd} 24.5n {vdd} 24.54n {vdd-0.3} 25n {vdd-0.3} 25.04n {vdd-0.3} 25.5n {vdd-0.3} 25.54n {vdd-0.3} 26n {vdd-0.3}
+ 26.04n {vdd-0.3} 26.5n {vdd-0.3} 26.54n {vdd-0.3} 27n {vdd-0.3} 27.04n {vdd} 27.5n {vdd} 27.54n {vdd-0.3} 28n {vdd-0.3}
+ 28.04n {vdd} 28.5n {vdd} 28.54n {vdd} 29n {vdd} 29.04n {vdd} 29.5n {vdd} 29.54n {vdd} 30n {vdd}
+ 30.04n {vdd-0.3} 30.5n {vdd-0.3} 30.54n {vdd-0.3} 31n {vdd-0.3} 31.04n {vdd-0.3} 31.5n {vdd-0.3} 31.54n {vdd} 32n {vdd}
+ 32.04n {vdd} 32.5n {vdd} 32.54n {vdd} 33n {vdd} 33.04n {vdd-0.3} 33.5n {vdd-0.3} 33.54n {vdd} 34n {vdd}
+ 34.04n {vdd} 34.5n {vdd} 34.54n {vdd-0.3} 35n {vdd-0.3} 35.04n {vdd} 35.5n {vdd} 35.54n {vdd} 36n {vdd}
+ 36.04n {vdd-0.3} 36.5n {vdd-0.3} 36.54n {vdd-0.3} 37n {vdd-0.3} 37.04n {vdd} 37.5n {vdd} 37.54n {vdd-0.3} 38n {vdd-0.3}
+ 38.04n {vdd-0.3} 38.5n {vdd-0.3} 38.54n {vdd} 39n {vdd} 39.04n {vdd-0.3} 39.5n {vdd-0.3} 39.54n {vdd} 40n {vdd}
+ 40.04n {vdd-0.3} 40.5n {vdd-0.3} 40.54n {vdd-0.3} 41n {vdd-0.3} 41.04n {vdd} 41.5n {vdd} 41.54n {vdd-0.3} 42n {vdd-0.3}
+ 42.04n {vdd-0.3} 42.5n {vdd-0.3} 42.54n {vdd-0.3} 43n {vdd-0.3} 43.04n {vdd-0.3} 43.5n {vdd-0.3} 43.54n {vdd} 44n {vdd}
+ 44.04n {vdd-0.3} 44.5n {vdd-0.3} 44.54n {vdd-0.3} 45n {vdd-0.3} 45.04n {vdd} 45.5n {vdd} 45.54n {vdd} 46n {vdd}
+ 46.04n {vdd} 46.5n {vdd} 46.54n {vdd-0.3} 47n {vdd-0.3} 47.04n {vdd-0.3} 47.5n {vdd-0.3} 47.54n {vdd} 48n {vdd}
+ 48.04n {vdd-0.3} 48.5n {vdd-0.3} 48.54n {vdd} 49n {vdd} 49.04n {vdd} 49.5n {vdd} 49.54n {vdd-0.3} 50n {vdd-0.3}
+ 50.04n {vdd} 50.5n {vdd} 50.54n {vdd-0.3} 51n {vdd-0.3} 51.04n {vdd-0.3} 51.5n {vdd-0.3} 51.54n {vdd-0.3} 52n {vdd-0.3}
+ 52.04n {vdd} 52.5n {vdd} 52.54n {vdd-0.3} 53n {vdd-0.3} 53.04n {vdd-0.3} 53.5n {vdd-0.3} 53.54n {vdd-0.3} 54n {vdd-0.3}
+ 54.04n {vdd} 54.5n {vdd} 54.54n {vdd} 55n {vdd} 55.04n {vdd-0.3} 55.5n {vdd-0.3} 55.54n {vdd-0.3} 56n {vdd-0.3}
+ 56.04n {vdd} 56.5n {vdd} 56.54n {vdd} 57n {vdd} 57.04n {vdd-0.3} 57.5n {vdd-0.3} 57.54n {vdd} 58n {vdd}
+ 58.04n {vdd-0.3} 58.5n {vdd-0.3} 58.54n {vdd} 59n {vdd} 59.04n {vdd-0.3} 59.5n {vdd-0.3} 59.54n {vdd} 60n {vdd}
+ 60.04n {vdd-0.3} 60.5n {vdd-0.3} 60.54n {vdd-0.3} 61n {vdd-0.3} 61.04n {vdd-0.3} 61.5n {vdd-0.3} 61.54n {vdd-0.3} 62n {vdd-0.3}
+ 62.04n {vdd-0.3} 62.5n {vdd-0.3} 62.54n {vdd-0.3} 63n {vdd-0.3} 63.04n {vdd-0.3} 63.5n {vdd-0.3} 63.54n {vdd} 64n {vdd}
+ 64.04n {vdd} 64.5n {vdd} 64.54n {vdd} 65n {vdd} 65.04n {vdd} 65.5n {vdd} 65.54n {vdd} 66n {vdd}
+ 66.04n {vdd} 66.5n {vdd} 66.54n {vdd-0.3} 67n {vdd-0.3} 67.04n {vdd} 67.5n {vdd} 67.54n {vdd} 68n {vdd}
+ 68.04n {vdd} 68.5n {vdd} 68.54n {vdd} 69n {vdd} 69.04n {vdd} 69.5n {vdd} 69.54n {vdd-0.3} 70n {vdd-0.3}
+ 70.04n {vdd-0.3} 70.5n {vdd-0.3} 70.54n {vdd} 71n {vdd} 71.04n {vdd} 71.5n {vdd} 71.54n {vdd} 72n {vdd}
+ 72.04n {vdd} 72.5n {vdd} 72.54n {vdd-0.3} 73n {vdd-0.3} 73.04n {vdd} 73.5n {vdd} 73.54n {vdd-0.3} 74n {vdd-0.3}
+ 74.04n {vdd} 74.5n {vdd} 74.54n {vdd} 75n {vdd} 75.04n {vdd} 75.5n {vdd} 75.54n {vdd-0.3} 76n {vdd-0.3}
+ 76.04n {vdd-0.3} 76.5n {vdd-0.3} 76.54n {vdd-0.3} 77n {vdd-0.3} 77.04n {vdd-0.3} 77.5n {vdd-0.3} 77.54n {vdd} 78n {vdd}
+ 78.04n {vdd} 78.5n {vdd} 78.54n {vdd-0.3} 79n {vdd-0.3} 79.04n {vdd} 79.5n {vdd} 79.54n {vdd} 80n {vdd}
+ 80.04n {vdd} 80.5n {vdd} 80.54n {vdd-0.3} 81n {vdd-0.3} 81.04n {vdd} 81.5n {vdd} 81.54n {vdd-0.3} 82n {vdd-0.3}
+ 82.04n {vdd-0.3} 82.5n {vdd-0.3} 82.54n {vdd} 83n {vdd} 83.04n {vdd} 83.5n {vdd} 83.54n {vdd-0.3} 84n {vdd-0.3}
+ 84.04n {vdd-0.3} 84.5n {vdd-0.3} 84.54n {vdd-0.3} 85n {vdd-0.3} 85.04n {vdd} 85.5n {vdd} 85.54n {vdd-0.3} 86n {vdd-0.3}
+ 86.04n {vdd} 86.5n {vdd} 86.54n {vdd-0.3} 87n {vdd-0.3} 87.04n {vdd} 87.5n {vdd} 87.54n {vdd} 88n {vdd}
+ 88.04n {vdd-0.3} 88.5n {vdd-0.3} 88.54n {vdd-0.3} 89n {vdd-0.3} 89.04n {vdd-0.3} 89.5n {vdd-0.3} 89.54n {vdd-0.3} 90n {vdd-0.3}
+ 90.04n {vdd-0.3} 90.5n {vdd-0.3} 90.54n {vdd} 91n {vdd} 91.04n {vdd-0.3} 91.5n {vdd-0.3} 91.54n {vdd} 92n {vdd}
+ 92.04n {vdd} 92.5n {vdd} 92.54n {vdd} 93n {vdd} 93.04n {vdd} 93.5n {vdd} 93.54n {vdd-0.3} 94n {vdd-0.3}
+ 94.04n {vdd-0.3} 94.5n {vdd-0.3} 94.54n {vdd-0.3} 95n {vdd-0.3} 95.04n {vdd} 95.5n {vdd} 95.54n {vdd} 96n {vdd}
+ 96.04n {vdd} 96.5n {vdd} 96.54n {vdd-0.3} 97n {vdd-0.3} 97.04n {vdd} 97.5n {vdd} 97.54n {vdd} 98n {vdd}
+ 98.04n {vdd-0.3} 98.5n {vdd-0.3} 98.54n {vdd} 99n {vdd} 99.04n {vdd} 99.5n {vdd} 99.54n {vdd-0.3} 100n {vdd-0.3}
+ ) td={data_delay}
