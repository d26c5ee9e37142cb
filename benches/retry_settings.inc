* SEARCH SETTINGS BY ATTEMPT
* Included inside a retry loop that counts attempt from 0: each analysis that can miss its
* operating point is repeated with these pivot, gmin and tolerance settings in turn.
if attempt = 1
  option pivtol=1e-15 pivrel=1e-5
end
if attempt = 3
  option pivtol=1e-13 pivrel=1e-3 gmin=1e-13
end
if attempt = 4
  option gmin=1e-12 reltol=1e-4
end
if attempt = 6
  option reltol=1e-3 abstol=1e-13
end
