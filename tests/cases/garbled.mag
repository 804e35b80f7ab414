2hefvho9vBtb4DOK6fztSW9YUbTimUxF1Rx+ZAsmPPNrgSnfssn+SB2SWO+18sUY5VyL6zhVz30/
DuBTJpFCVG5rvmkPKMsLRHL31e2wJZYq8IwMJAWPBPMFY3gOPqlgCxKE0xU7ZnmCgNtvdzm1LppB
QHLxpbV1lzEB2uiiUAxH07t/TfA3BkXKae3vRAD9/Hy43PRBzw7IO1jtqudRHYFr3uQUvFwa2OQO
eAgmX2zgNlvNc/BQYTJNKC1YWUveTeTRinyQzLYF+9hjtGYTXy5sWWmZXBFPNCOYwSL/2YIJt89u
0FvIBjw8k5Z1/FdFQDFcCjJvrINhu+cSi7lM3gH4Rr+VlPsaSHCOZYx7/nafKbisJT4fGyf3DgYA
bJxP+MV+xXnw6XFJCd37
